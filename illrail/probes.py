# Probed nets against layout labels

import argparse
import re
import sys
from pathlib import Path

from illrail.errors import IllrailError

LABELLED = re.compile(r"^\s*set\s+labelled\s+\{([^}]*)\}", re.MULTILINE)
INSTANCE = re.compile(r"^\s*(x\w+)\s.*\s(\w+)\s*$", re.IGNORECASE | re.MULTILINE)


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise IllrailError(f"cannot read {what} {path}: {error.strerror}") from None


def labelled_nets(script):
    """The nets that a layout script labels beside its ports, from its one 'set labelled {...}' line."""
    text = read(script, "layout script")
    found = LABELLED.findall(text)
    if len(found) != 1:
        raise IllrailError(f"layout script {script} must hold exactly one 'set labelled {{...}}' line, "
                           f"not {len(found)}")
    return set(found[0].split())


def probed_nets(deck, cell):
    """The inner nets of the cell's instances that a deck reads with v(), or None if it holds no such instance."""
    text = read(deck, "testbench")
    instances = [name for name, model in INSTANCE.findall(text) if model == cell]
    if not INSTANCE.findall(text):
        raise IllrailError(f"testbench {deck} instantiates no subcircuit")
    if not instances:
        return None
    nets = set()
    for name in instances:
        probe = re.compile(rf"\bv\(\s*{re.escape(name)}\.([A-Za-z0-9_.]+)\s*[,)]", re.IGNORECASE)
        nets |= set(probe.findall(text))
    return nets


def unlabelled(decks, script, cell, ports):
    """Each deck of the cell with the probed nets that are neither ports nor labelled."""
    known = labelled_nets(script) | set(ports)
    misses = {}
    for deck in decks:
        nets = probed_nets(deck, cell)
        if nets is not None and nets - known:
            misses[str(deck)] = sorted(nets - known)
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m illrail.probes",
                                     description="list the nets that a cell's testbenches probe but its layout leaves unlabelled")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--script", required=True, help="layout script with a 'set labelled {...}' line")
    parser.add_argument("--ports", required=True, help="ports, with commas between them")
    parser.add_argument("decks", nargs="+")
    args = parser.parse_args(argv)
    try:
        misses = unlabelled(args.decks, args.script, args.cell, args.ports.split(","))
    except IllrailError as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1
    for deck, nets in misses.items():
        print(f"probes: {deck} probes {', '.join(nets)}, which {args.script} does not label")
    if misses:
        return 1
    print(f"probes: every net that the testbenches of {args.cell} probe is labelled")
    return 0


if __name__ == "__main__":
    sys.exit(main())
