#!/usr/bin/env python3
# Survivors of the random fault draw at tt

import argparse
import datetime
import hashlib
import json
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/rrcomp_sky130.toml"
BENCHES = ("gm", "slew", "reference", "psrr", "startup", "decision", "recovery", "supply", "trip", "clamp",
           "offset", "fullswing")
COPIED = ("benches", "cells", "designs", "illrail", "signoff", "tests/faults", "Makefile", "pyproject.toml")
LINKED = ("build/tables", "build/gds")

# name: (instance, parameter, factor)
FAULTS = {
    "MF1_double_width": ("XMF1", "w", 2.0),
    "MB10_half_length": ("XMB10", "l", 0.5),
    "MSU2_double_width": ("XMSU2", "w", 2.0),
    "MCP1_double_length": ("XMCP1", "l", 2.0),
    "MCN2_half_length": ("XMCN2", "l", 0.5),
    "MD2_half_length": ("XMD2", "l", 0.5),
    "MD5_double_length": ("XMD5", "l", 2.0),
    "MD6_double_width": ("XMD6", "w", 2.0),
}

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (\S+)")


class ReviewError(Exception):
    pass


def spec_rows():
    """Rows of the configuration and its locked limits, keyed by name."""
    rows = {}
    for path in (ROOT / CONFIG, ROOT / "signoff/rrcomp_sky130.limits.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    kept = [(name, row) for name, row in rows.items() if row["figure"].split(".")[0] in BENCHES]
    kept.sort(key=lambda item: BENCHES.index(item[1]["figure"].split(".")[0]))
    return dict(kept)


def take_snapshot(folder):
    """Copy the working tree once, and return a digest of what was copied."""
    for name in COPIED:
        source, target = ROOT / name, folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        elif source.exists():
            shutil.copy2(source, target)
    for name in LINKED:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).symlink_to(ROOT / name)
    digest = hashlib.sha256()
    for path in sorted(folder.rglob("*")):
        if path.is_file() and not path.is_symlink() and "build" not in path.relative_to(folder).parts:
            digest.update(str(path.relative_to(folder)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:12]


def tree_state():
    """Files of the design that differ from the last commit, as git prints them."""
    done = subprocess.run(["git", "diff", "--stat", "HEAD", "--", "cells", "designs"], cwd=ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() or "cells and designs as committed"


def apply_fault(folder, instance, parameter, factor):
    """Scale one parameter of one instance line in the copy's cells, and return the old and new line."""
    hits = []
    for path in sorted((folder / "cells/sky130").glob("*.spice")):
        lines = path.read_text().splitlines(keepends=True)
        for index, line in enumerate(lines):
            fields = line.split()
            if fields and fields[0].upper() == instance.upper():
                hits.append((path, lines, index))
    if len(hits) != 1:
        raise ReviewError(f"instance {instance} found {len(hits)} times in cells/sky130/*.spice, expected once")
    path, lines, index = hits[0]
    line = lines[index]
    pattern = re.compile(rf"(?<=\s){parameter}=([0-9.eE+-]+)(?=\s|$)", re.IGNORECASE)
    matches = pattern.findall(line)
    if len(matches) != 1:
        raise ReviewError(f"parameter {parameter} found {len(matches)} times on the line of {instance}: {line.strip()}")
    value = float(matches[0]) * factor
    lines[index] = pattern.sub(f"{parameter}={value:g}", line)
    path.write_text("".join(lines))
    return path.name, line.strip(), lines[index].strip()


def run_bench(folder, bench, out, expected, corner):
    """One signoff sim of one bench; returns {row: (value, met, line)}, or raises when a row has no value."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "-j", "2", "--out", str(out)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    rows = {}
    for line in done.stdout.splitlines():
        match = ROW_LINE.match(line)
        if match and match.group(1) in expected:
            try:
                value = float(match.group(3))
            except ValueError:
                continue
            rows[match.group(1)] = (value, match.group(2).startswith("met"), line)
    # signoff sim exits 1 on any missed row, so only a row without a value stops the review
    missing = [name for name in expected if name not in rows]
    if missing or not expected:
        raise ReviewError(f"bench {bench} gave no value for {', '.join(missing) or 'any row'} "
                          f"(exit {done.returncode})", log)
    return rows, log


def margin(row, value):
    """Distance to the nearer limit in the row's unit, negative when the row is not met."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts)


def run_design(name, fault, rows, benches, results, snapshot, tree, corner):
    """Copy the snapshot, plant the fault, run every bench and store the figures."""
    started = time.time()
    folder = Path(tempfile.mkdtemp(prefix=f"survivors_{name}_"))
    record = {"name": name, "tree": tree, "corner": corner, "edit": None, "rows": {}, "not_run": {}}
    try:
        shutil.copytree(snapshot, folder, symlinks=True, dirs_exist_ok=True)
        if fault:
            cell, old, new = apply_fault(folder, *fault)
            record["edit"] = {"file": cell, "old": old, "new": new}
            print(f"{name}: {cell}: {old}  ->  {new}", flush=True)
        for bench in benches:
            expected = [row for row, spec in rows.items() if spec["figure"].split(".")[0] == bench]
            print(f"{name}: {bench} ...", flush=True)
            logs = results / name
            logs.mkdir(parents=True, exist_ok=True)
            out = folder / "build/survivors" / bench
            try:
                figures, log = run_bench(folder, bench, out, expected, corner)
            except ReviewError as error:
                if len(error.args) > 1:
                    (logs / f"{bench}.log").write_text(error.args[1])
                raise ReviewError(f"{name}: {error.args[0]}; log in {logs / (bench + '.log')}, copy kept in {folder}")
            (logs / f"{bench}.log").write_text(log)
            shutil.copy2(out / "spec/values.csv", logs / f"{bench}.values.csv")
            for row, (value, met, line) in figures.items():
                record["rows"][row] = {"value": value, "met": met}
                print(f"  {line}", flush=True)
    except BaseException:
        print(f"{name}: stopped, copy kept in {folder}", file=sys.stderr, flush=True)
        raise
    shutil.rmtree(folder)
    record["minutes"] = (time.time() - started) / 60
    (results / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{name}: done in {record['minutes']:.1f} min", flush=True)
    return record


def verdict(rows, clean, record):
    """Rows that catch the fault, stretch rows that flip, and the nearest miss."""
    caught, stretch, nearest = [], [], None
    for name, spec in rows.items():
        if name not in clean["rows"] or name not in record["rows"]:
            continue
        before, after = clean["rows"][name], record["rows"][name]
        if before["met"] and not after["met"]:
            (stretch if spec.get("stretch") else caught).append(name)
            continue
        clean_margin = margin(spec, before["value"])
        if spec.get("stretch") or not before["met"] or clean_margin <= 0:
            continue
        left = margin(spec, after["value"]) / clean_margin
        if nearest is None or left < nearest[1]:
            nearest = (name, left)
    return caught, stretch, nearest


def report(rows, records, results):
    """The table of rows against designs and the verdict per fault."""
    names = list(records)
    clean = records["clean"]
    lines = ["| Row | Limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row, spec in rows.items():
        cells = []
        for name in names:
            figure = records[name]["rows"].get(row)
            if figure is None:
                cells.append("not run")
            else:
                cells.append(f"{figure['value']:.4g} {'met' if figure['met'] else 'NOT MET'}")
        flag = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {row}{flag} | {limit_text(spec)} {spec.get('unit', '')} | " + " | ".join(cells) + " |")
    lines.append("")
    for bench, reason in clean["not_run"].items():
        lines.append(f"{bench}: not run, {reason}")
    for name in names[1:]:
        caught, stretch, nearest = verdict(rows, clean, records[name])
        if caught:
            text = f"caught by {', '.join(caught)}"
        elif nearest:
            figure = records[name]["rows"][nearest[0]]["value"]
            text = (f"miss, nearest {nearest[0]} at {figure:.4g} {rows[nearest[0]].get('unit', '')} "
                    f"(clean {clean['rows'][nearest[0]]['value']:.4g}), {100 * nearest[1]:.1f}% of the clean margin left")
        else:
            text = "miss, no row with a clean margin"
        if stretch:
            text += f"; stretch rows that flip: {', '.join(stretch)}"
        lines.append(f"{name}: {text}")
    text = "\n".join(lines) + "\n"
    (results / "table.md").write_text(text)
    print(text, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the survivors of the random fault draw through every row at tt.")
    parser.add_argument("--faults", default=",".join(["clean", *FAULTS]), help="clean and faults to run, with commas")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches to run, with commas")
    parser.add_argument("--corner", default="tt", help="corner of every run; a list with commas gives each row's worst")
    parser.add_argument("--results", default=str(ROOT / "build/survivors"), help="folder for logs and figures")
    parser.add_argument("--table", action="store_true", help="print the table of stored results and run nothing")
    arguments = parser.parse_args(argv)
    results = Path(arguments.results)
    results.mkdir(parents=True, exist_ok=True)
    rows = spec_rows()
    selected = [name for name in arguments.faults.split(",") if name]
    unknown = [name for name in selected if name not in FAULTS and name != "clean"]
    if unknown:
        parser.error(f"unknown faults: {', '.join(unknown)}")
    benches = [name for name in arguments.benches.split(",") if name]

    # run the clean design, then each fault, all from one copy of the working tree
    try:
        if not arguments.table:
            print(f"survivors: {datetime.date.today()}, {', '.join(selected)}; benches {', '.join(benches)}; "
                  f"corner {arguments.corner}", flush=True)
            snapshot = Path(tempfile.mkdtemp(prefix="survivors_snapshot_"))
            try:
                tree = take_snapshot(snapshot)
                print(f"survivors: working tree {tree}, {tree_state()}", flush=True)
                for name in selected:
                    run_design(name, FAULTS.get(name), rows, benches, results, snapshot, tree, arguments.corner)
            finally:
                shutil.rmtree(snapshot)
    except ReviewError as error:
        print(f"survivors: FAILED: {error.args[0]}", file=sys.stderr)
        return 1

    # load the stored figures
    records = {}
    for name in ["clean", *[name for name in selected if name != "clean"]]:
        path = results / f"{name}.json"
        if not path.exists():
            print(f"survivors: FAILED: no stored figures for {name} in {results}", file=sys.stderr)
            return 1
        records[name] = json.loads(path.read_text())
    runs = {(record["tree"], record["corner"]) for record in records.values()}
    if len(runs) != 1:
        print(f"survivors: FAILED: the stored figures come from {len(runs)} different trees or corners", file=sys.stderr)
        return 1
    report(rows, records, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
