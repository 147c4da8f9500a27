# Refinement trims

import json
import math
from pathlib import Path

from illrail.errors import IllrailError

NAMES = ("unit_current", "MB1", "MB4")
RANGE = (0.5, 2.0)


def neutral():
    return {name: 1.0 for name in NAMES}


def check(trims, source):
    """The trims as factors, each inside the trim range; anything else is an error."""
    if not isinstance(trims, dict) or sorted(trims) != sorted(NAMES):
        raise IllrailError(f"{source}: trims must name exactly {', '.join(NAMES)}, not {trims!r}")
    checked = {}
    for name in NAMES:
        value = trims[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise IllrailError(f"{source}: trim {name} is {value!r}, not a number")
        if not RANGE[0] <= value <= RANGE[1]:
            raise IllrailError(f"{source}: trim {name} of {value:g} lies outside {RANGE[0]:g} to {RANGE[1]:g}")
        checked[name] = float(value)
    return checked


def stored(path):
    """The trims kept in a design file, or neutral ones where the file does not exist yet."""
    path = Path(path)
    if not path.exists():
        return neutral()
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise IllrailError(f"design file {path} is garbled: {error}") from None
    if not isinstance(data, dict) or "trims" not in data:
        raise IllrailError(f"design file {path} has no trims entry; run 'illrail refine' or size from scratch")
    return check(data["trims"], f"design file {path}")
