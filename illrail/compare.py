# Schematic against extracted figures

import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from illrail import kit as kits
from illrail.errors import IllrailError

COLUMNS = ("row", "where", "value", "unit", "netlist")
# signoff names the extracted netlist "layout" in values.csv
NETLISTS = ("schematic", "layout")
HEADER = ("Row", "Conditions", "Unit", "Schematic", "Extracted", "Difference")


@dataclass
class Figure:
    value: float
    unit: str
    sample: str = ""
    samples: int = 0


@dataclass
class Line:
    corner: str
    row: str
    conditions: str
    schematic: Figure
    extracted: Figure

    @property
    def difference(self):
        return self.extracted.value - self.schematic.value

    @property
    def relative(self):
        if self.difference == 0:
            return 0.0
        if self.schematic.value == 0:
            return math.inf
        return abs(self.difference / self.schematic.value)


def read_limits(path, root, parents=()):
    """Each [[spec]] row's (min, max) by name, from a signoff configuration and the files it includes."""
    path = Path(root) / path
    resolved = path.resolve()
    if resolved in parents:
        raise IllrailError(f"{path} includes itself")
    data = kits.read_configuration(path, f"limits file {path}")

    # Take the included rows first, because the first row of a name binds
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not (isinstance(included, list) and all(isinstance(other, str) for other in included)):
        raise IllrailError(f"{path}: include must name a file or a list of files")
    limits = {}
    for other in included:
        for name, bounds in read_limits(other, root, (*parents, resolved)).items():
            limits.setdefault(name, bounds)

    # Add this file's own rows
    for entry in data.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str):
            raise IllrailError(f"{path}: a [[spec]] row has no name")
        bounds = (entry.get("min"), entry.get("max"))
        for bound in bounds:
            if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                raise IllrailError(f"{path}: the limits of {name} must be numbers, not {bound!r}")
        limits.setdefault(name, bounds)
    return limits


def read_values(path, netlist, rows):
    """The figures of the given rows judged on one netlist, as {(row, where): (value, unit)} in file order."""
    path = Path(path)
    if not path.is_file():
        raise IllrailError(f"no values file at {path}")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None:
            raise IllrailError(f"{path} is empty")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise IllrailError(f"{path}: the header lacks the column {', '.join(missing)}")
        place = {name: header.index(name) for name in COLUMNS}

        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise IllrailError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
            entry = {name: fields[place[name]].strip() for name in COLUMNS}
            if entry["netlist"] not in NETLISTS:
                raise IllrailError(f"{path}: line {number} names the netlist '{entry['netlist']}', "
                                   f"not {' or '.join(NETLISTS)}")
            try:
                value = float(entry["value"])
            except ValueError:
                raise IllrailError(f"{path}: line {number} holds the value '{entry['value']}', "
                                   f"which is not a number") from None
            if entry["netlist"] != netlist or entry["row"] not in rows:
                continue
            if not math.isfinite(value):
                raise IllrailError(f"{path}: line {number} holds {entry['row']} as {value}, not a finite number")
            key = (entry["row"], entry["where"])
            if key in found:
                raise IllrailError(f"{path}: {entry['row']} at '{entry['where']}' is given twice on the {netlist} netlist")
            found[key] = (value, entry["unit"])

    absent = [row for row in rows if not any(key[0] == row for key in found)]
    if absent:
        raise IllrailError(f"{path} holds no {netlist} figure for {', '.join(absent)}")
    return found


def split_where(where):
    """Corner, conditions and mismatch sample of a where field such as 'tt ramp=1e-06 sample 3'."""
    words = where.split()
    if not words:
        raise IllrailError("a row has an empty where field")

    # Accept the sample as 'sample 3', which signoff writes, and as 'sample=3'
    conditions, sample = [], ""
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            sample = next(rest, "")
            if not sample:
                raise IllrailError(f"the where field '{where}' names no sample number")
        elif word.startswith("sample="):
            sample = word.partition("=")[2]
        else:
            conditions.append(word)
    return words[0].rstrip(","), " ".join(conditions), sample


def worst(figures, bounds, row):
    """The sample nearest to failing: the greatest for a max row, the least for a min row."""
    least, greatest = bounds
    if least is None and greatest is None:
        raise IllrailError(f"{row} has neither min nor max in the limits, so its worst sample is undefined")

    def margin(figure):
        return min(figure.value - least if least is not None else math.inf,
                   greatest - figure.value if greatest is not None else math.inf)

    return min(figures, key=margin)


def summarise(values, limits):
    """One figure per (row, corner, conditions), with mismatch samples reduced to the worst one, in file order."""
    groups = {}
    for (row, where), (value, unit) in values.items():
        corner, conditions, sample = split_where(where)
        groups.setdefault((row, corner, conditions), []).append(Figure(value, unit, sample))

    found = {}
    for key, figures in groups.items():
        row, corner, conditions = key
        units = {figure.unit for figure in figures}
        if len(units) > 1:
            raise IllrailError(f"{row} at {corner} {conditions} is given in more than one unit ({', '.join(sorted(units))})")
        sampled = [figure for figure in figures if figure.sample]
        if not sampled:
            if len(figures) > 1:
                raise IllrailError(f"{row} at {corner} {conditions} is given twice")
            found[key] = figures[0]
            continue
        if len(sampled) != len(figures):
            raise IllrailError(f"{row} at {corner} {conditions} mixes mismatch samples with a nominal figure")
        chosen = worst(figures, limits[row], row)
        found[key] = Figure(chosen.value, chosen.unit, chosen.sample, len(figures))
    return found


def compare(schematic_path, extracted_path, rows, limits):
    """The lines of the tables, by corner in order of first appearance, then by row in the order asked."""
    unknown = [row for row in rows if row not in limits]
    if unknown:
        raise IllrailError(f"the limits have no [[spec]] row named {', '.join(unknown)}")
    schematic = read_values(schematic_path, "schematic", rows)
    extracted = read_values(extracted_path, "layout", rows)

    # Match every (row, where), samples included, before any are reduced
    for ours, theirs, netlist, other in ((schematic, extracted, "schematic", "extracted"),
                                         (extracted, schematic, "extracted", "schematic")):
        for row, where in ours:
            if (row, where) not in theirs:
                raise IllrailError(f"{row} at '{where}' is on the {netlist} netlist but not on the {other}")

    before, after = summarise(schematic, limits), summarise(extracted, limits)
    lines = []
    for key, figure in before.items():
        if figure.unit != after[key].unit:
            raise IllrailError(f"{key[0]} at {key[1]} {key[2]} is in {figure.unit} on the schematic "
                               f"and in {after[key].unit} once extracted")
        lines.append(Line(key[1], key[0], key[2], figure, after[key]))

    corners = list(dict.fromkeys(line.corner for line in lines))
    return sorted(lines, key=lambda line: (corners.index(line.corner), rows.index(line.row)))


def number(value):
    text = f"{value:.4g}"
    return "0" if float(text) == 0 else text


def change(value):
    text = f"{value:+.4g}"
    return "0" if float(text) == 0 else text


def shown(figure):
    if figure.samples:
        return f"{number(figure.value)} (sample {figure.sample})"
    return number(figure.value)


def table(corner, lines):
    text = [f".. list-table:: {corner}", "   :header-rows: 1", ""]
    cells = [HEADER]
    for line in lines:
        conditions = line.conditions
        if line.schematic.samples:
            worst_of = f"worst of {line.schematic.samples} samples"
            conditions = f"{conditions}, {worst_of}" if conditions else worst_of
        cells.append((f"``{line.row}``", conditions, line.schematic.unit, shown(line.schematic),
                      shown(line.extracted), change(line.difference)))
    for entry in cells:
        text += [f"   {'*' if place == 0 else ' '} - {cell}".rstrip() for place, cell in enumerate(entry)]
    return "\n".join(text) + "\n"


def largest(lines, rows):
    """For each row, the line of greatest change relative to its schematic value."""
    found = []
    for row in rows:
        chosen = max((line for line in lines if line.row == row), key=lambda line: line.relative)
        if chosen.difference == 0:
            found.append(f"``{row}`` is the same at every corner.")
            continue
        place = f"{chosen.corner} {chosen.conditions}".strip()
        share = ("from zero on the schematic" if chosen.relative == math.inf
                 else f"{change(100 * chosen.difference / abs(chosen.schematic.value))} % of the schematic value")
        found.append(f"``{row}`` changes most at {place}, by {change(chosen.difference)} "
                     f"{chosen.schematic.unit} ({share}).")
    return found


def document(lines, rows):
    corners = list(dict.fromkeys(line.corner for line in lines))
    parts = [table(corner, [line for line in lines if line.corner == corner]) for corner in corners]
    summary = ["Largest change of each row, relative to its schematic value:", ""]
    summary += [f"* {sentence}" for sentence in largest(lines, rows)]
    banner = ".. Written by python3 -m illrail.compare from two sign-off runs, do not edit\n\n"
    return banner + "\n".join(parts) + "\n" + "\n".join(summary) + "\n"


def write_whole(path, text):
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    except OSError:
        temporary.unlink(missing_ok=True)
        raise


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m illrail.compare",
                                  description="Tabulate the sign-off figures of the schematic against the extracted "
                                              "netlist, per corner, for the cell guide.")
    top.add_argument("--schematic", required=True, help="values.csv of the run on the schematic")
    top.add_argument("--extracted", required=True, help="values.csv of the run on the extracted netlist")
    top.add_argument("--rows", required=True, help="the rows to compare, separated by commas")
    top.add_argument("--limits", default="signoff/rrcomp_sky130.toml",
                     help="the signoff configuration that gives each row's min or max, relative to --root")
    top.add_argument("--root", default=".", help="the project folder, against which include paths are read")
    top.add_argument("--output", help="the reStructuredText file to write instead of printing")
    args = top.parse_args(argv)
    try:
        # Check the row names
        rows = [row.strip() for row in args.rows.split(",")]
        if not all(rows):
            raise IllrailError(f"--rows holds an empty name: '{args.rows}'")
        if len(set(rows)) != len(rows):
            raise IllrailError(f"--rows names a row twice: '{args.rows}'")

        # Compare and write
        limits = read_limits(args.limits, args.root)
        lines = compare(args.schematic, args.extracted, rows, limits)
        text = document(lines, rows)
        if args.output:
            write_whole(args.output, text)
    except (IllrailError, OSError, ValueError, csv.Error) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    if args.output:
        print(f"compare: wrote {args.output}")
        for sentence in largest(lines, rows):
            print(f"compare: {sentence.replace('``', '')}")
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
