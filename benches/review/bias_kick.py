#!/usr/bin/env python3
# Bias-net kicks against their coupling capacitances
#
# Run from the checkout root, outside CI:
#   PYTHONPATH=. python3 benches/review/bias_kick.py --corner tt

import argparse
import math
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from illrail import benches, ngspice  # noqa: E402
from illrail import kit as kits  # noqa: E402
from illrail.errors import IllrailError  # noqa: E402

CELLS = ("rrin", "rrgm", "rrcomp")
LEVELS = {"0p5": 0.5, "1p65": 1.65, "2p8": 2.8}
HELD = (0.4, -0.04, -0.4, 0.04)
STEP_TIMES = (2e-6, 4e-6, 6e-6)
NETS = {"bias1": "xgm.bias1", "bias2": "xgm.bias2", "biasn": "biasn", "biasp": "biasp"}
TERMINALS = ("d", "g", "s", "b")
CAPACITANCES = ("cgg", "cgs", "cgd", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css", "csb",
                "cgso", "cgdo", "capbd", "capbs", "vds")
SWAPPED = {"g": "g", "d": "s", "s": "d", "b": "b"}
AC_LOW, AC_HIGH = 10.0, 1e9
STIMULUS = "pwl(0 0.4 2u 0.4 2.001u -0.04 4u -0.04 4.001u -0.4 6u -0.4 6.001u 0.04 8u 0.04)"


def subcircuits():
    """Ports and element lines of the committed cells."""
    found = {}
    for cell in CELLS:
        name, ports, body = None, None, []
        for line in (ROOT / "cells" / "sky130" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, ports = words[1], words[2:]
            elif words[0].lower() == ".ends":
                found[name] = (ports, body)
            else:
                body.append(words)
    return found


def devices(cells, top="rrcomp", prefix="", nodes=None):
    """Every transistor below a cell as (path, model, {terminal: hierarchical node})."""
    ports, body = cells[top]
    nodes = nodes or {port: port for port in ports}
    found = []
    for words in body:
        positional = [word for word in words[1:] if "=" not in word]
        model, connected = positional[-1], positional[:-1]
        mapped = [nodes.get(node, f"{prefix}{node}") for node in connected]
        path = f"{prefix}{words[0].lower()}"
        if model in cells:
            inner = dict(zip(cells[model][0], mapped))
            found += devices(cells, model, f"{path}.", inner)
        elif model.endswith(("nfet_g5v0d10v5", "pfet_g5v0d10v5")):
            found.append((path, model, dict(zip(TERMINALS, mapped))))
    return found


def probe(instance, path, model):
    return f"@m.{instance}.{path}.m{model}"


def circuit(kit, corner, vd):
    lines = [f"* bias kick review at {corner.name}", *kit.model_lines(corner),
             *(f".include {ROOT}/cells/sky130/{cell}.spice" for cell in CELLS), f".option temp={corner.temp:g}",
             f"vsup vdd 0 {corner.vdd:g}", f"vd d 0 {vd}"]
    for suffix, level in LEVELS.items():
        lines += [f"vcm{suffix} cm{suffix} 0 {level:g}", f"einp{suffix} inp{suffix} cm{suffix} d 0 0.5",
                  f"einn{suffix} inn{suffix} cm{suffix} d 0 -0.5",
                  f"x{suffix} vdd 0 inp{suffix} inn{suffix} q{suffix} rrcomp", f"c{suffix} q{suffix} 0 10f"]
    return lines


def coupled(found):
    """The devices with a terminal on a bias net, for each net."""
    return {net: [device for device in found if node in device[2].values()] for net, node in NETS.items()}


def operating_deck(kit, corner, found):
    """Capacitances of the devices on the bias nets in each held state, and the impedance of each net."""
    lines = circuit(kit, corner, "dc 0.4")
    for suffix in LEVELS:
        lines += [f"ik{suffix}{net} 0 x{suffix}.{node} dc 0 ac 0" for net, node in NETS.items()]
    lines += [".control", "set num_threads=1"]
    chosen = sorted({device[0]: device for devices in coupled(found).values() for device in devices}.values())
    for state, vd in enumerate(HELD):
        lines += [f"alter vd dc={vd:g}", "op"]
        for suffix in LEVELS:
            for path, model, nodes in chosen:
                for quantity in CAPACITANCES:
                    lines += [f"let value = {probe(f'x{suffix}', path, model)}[{quantity}]",
                              f'echo "{state}.{suffix}.{path}.{quantity} = $&value"']

        # The current sources carry no DC, so each AC run sees the operating point of this state.
        for suffix in LEVELS:
            for net, node in NETS.items():
                lines += [f"alter @ik{suffix}{net}[acmag]=1", f"ac dec 1 {AC_LOW:g} {AC_HIGH:g}",
                          f"let impedance = mag(v(x{suffix}.{node}))", "let value = impedance[0]",
                          f'echo "{state}.{suffix}.{net}.z_low = $&value"', "let value = impedance[length(impedance) - 1]",
                          f'echo "{state}.{suffix}.{net}.z_high = $&value"',
                          f"alter @ik{suffix}{net}[acmag]=0"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), chosen


def node_names(found):
    """Vector names of the nodes that the bias nets couple to, the supplies left out."""
    names = sorted({node for devices in coupled(found).values() for _, _, nodes in devices for node in nodes.values()}
                   - {"vdd", "vss"})
    ports = [node for node in names if node in ("inp", "inn", "q")]
    if ports:
        raise IllrailError(f"a bias net couples to the port {ports[0]}, which this script does not probe")
    return {node: "n_" + re.sub(r"\W", "_", node) for node in names}


def polarity(model):
    return 1 if "pfet" in model else -1


def branches(found):
    """The devices that conduct into each bias net, as (path, model, vector name, sign of the inflow per id)."""
    # ngspice gives id into the drain of an n device and out of the drain of a p device.
    chosen = {}
    for net, node in NETS.items():
        chosen[net] = [(path, model, "i_" + re.sub(r"\W", "_", path), polarity(model) * (1 if nodes["d"] == node else -1))
                       for path, model, nodes in coupled(found)[net] if node in (nodes["d"], nodes["s"])]
    return chosen


def rows_on(nodes, net_node):
    return [row for row in "gds" if nodes[row] == net_node]


def needed(nodes, net_node):
    """The capacitance parameters of one device that its rows on the net need, in either direction of Vds."""
    names = {"vds"}
    for row in rows_on(nodes, net_node):
        for side in (row, SWAPPED[row]):
            names |= {f"c{side}{column}" for column in "gdsb" if column != side}
        names |= {"g": {"cgso", "cgdo"}, "d": {"cgdo", "capbd"}, "s": {"cgso", "capbs"}}[row]
    return sorted(names)


def capacitance_vectors(found):
    chosen = {}
    for net, node in NETS.items():
        for path, model, nodes in coupled(found)[net]:
            for name in needed(nodes, node):
                chosen[(path, name)] = (model, "c_" + re.sub(r"\W", "_", path) + "_" + name)
    return chosen


def transient_deck(kit, corner, found, suffix):
    currents = sorted({entry[:3] for entries in branches(found).values() for entry in entries})
    capacitances = capacitance_vectors(found)
    lines = circuit(kit, corner, STIMULUS) + [".control", "set num_threads=1", "set wr_singlescale",
                                              "set wr_vecnames", "save all"]
    lines += [f"save {probe(f'x{suffix}', path, model)}[id]" for path, model, _ in currents]
    lines += [f"save {probe(f'x{suffix}', path, model)}[{name}]" for (path, name), (model, _) in capacitances.items()]
    lines += ["tran 1n 8u 0 2n", "let vd = v(d)"]
    names = node_names(found)
    for node, name in names.items():
        lines.append(f"let {name} = v(x{suffix}.{node})")
    for path, model, name in currents:
        lines.append(f"let {name} = {probe(f'x{suffix}', path, model)}[id]")
    for (path, name), (model, vector) in capacitances.items():
        lines.append(f"let {vector} = {probe(f'x{suffix}', path, model)}[{name}]")
    vectors = list(names.values()) + [name for _, _, name in currents] + [vector for _, vector in capacitances.values()]

    # Write the vectors in groups, because ngspice limits the length of a command line.
    files = []
    for number in range(0, len(vectors), 40):
        files.append((f"kick_{number // 40}.txt", vectors[number:number + 40]))
        lines.append(f"wrdata {files[-1][0]} {' '.join(files[-1][1])}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), files


def capacitance_to(signed, device, net_node):
    """The capacitance of one device from the bias net to each of its other nodes, in farad.

    signed gives a capacitance parameter of the device as ngspice reports it."""
    _, _, nodes = device

    # Intrinsic terms are -dQ(row)/dV(column). The model reports them for its own drain and source, which
    # trade places while vds is negative, so they are swapped back there. The overlap and junction terms are
    # plain two-terminal capacitors on the drawn terminals.
    reverse = np.asarray(signed("vds")) < 0

    def intrinsic(row, column):
        return np.where(reverse, signed(f"c{SWAPPED[row]}{SWAPPED[column]}"), signed(f"c{row}{column}"))

    extra = {("g", "s"): "cgso", ("s", "g"): "cgso", ("g", "d"): "cgdo", ("d", "g"): "cgdo", ("d", "b"): "capbd",
             ("s", "b"): "capbs"}
    couplings = {}
    for row in rows_on(nodes, net_node):
        for column in TERMINALS:
            if column == row or nodes[column] == net_node:
                continue
            value = -intrinsic(row, column)
            if (row, column) in extra:
                value = value + signed(extra[row, column])
            couplings[column] = couplings.get(column, 0.0) + value
    return couplings


def breakdown(signed_of, devices_on_net, net_node):
    """Every coupling of a net as (device, terminal, node, farad), signed_of giving each device's parameters."""
    terms = []
    for device in devices_on_net:
        for terminal, value in capacitance_to(signed_of(device[0]), device, net_node).items():
            terms.append((device[0], terminal, device[2][terminal], value))
    return terms


def held_parameters(values, state, suffix):
    return lambda path: lambda name: values[f"{state}.{suffix}.{path}.{name}"]


def wave_parameters(wave, window):
    return lambda path: lambda name: wave["c_" + re.sub(r"\W", "_", path) + "_" + name][window]


def run_corner(kit, corner, folder):
    cells = subcircuits()
    found = devices(cells)
    deck, chosen = operating_deck(kit, corner, found)
    names = [f"{state}.{suffix}.{path}.{quantity}" for state in range(len(HELD)) for suffix in LEVELS
             for path, _, _ in chosen for quantity in CAPACITANCES]
    names += [f"{state}.{suffix}.{net}.{side}" for state in range(len(HELD)) for suffix in LEVELS for net in NETS
              for side in ("z_low", "z_high")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        operating = pool.submit(ngspice.run, deck, Path(folder) / corner.name / "op", "op")
        transients = {suffix: pool.submit(ngspice.run, transient_deck(kit, corner, found, suffix)[0],
                                          Path(folder) / corner.name / suffix, "kick") for suffix in LEVELS}
        values = benches.read_values((operating.result() / "op.log").read_text(), names)
        waves = {}
        for suffix, run in transients.items():
            waves[suffix] = {}
            for name, vectors in transient_deck(kit, corner, found, suffix)[1]:
                columns = ["time"] + vectors
                waves[suffix].update(zip(columns, benches.read_curve(run.result() / name, columns)))
    return found, values, waves


def path_integral(wave, names, terms_of, inflow, anchor, peak):
    """The kick rebuilt from C dV along the simulated path, in volts, the share of each coupling and the least C."""
    window = slice(anchor, peak + 1)
    terms = terms_of(wave_parameters(wave, window))
    total = sum(term[3] for term in terms)
    middle = (total[1:] + total[:-1]) / 2
    shares = {}
    for path, terminal, other, capacitance in terms:
        if other in ("vdd", "vss"):
            continue
        swing = np.diff(wave[names[other]][window])
        key = (path, terminal, other)
        shares[key] = shares.get(key, 0.0) + float(np.sum((capacitance[1:] + capacitance[:-1]) / 2 * swing / middle))
    flow = inflow[window]
    shares[("branch", "", "")] = float(np.sum((flow[1:] + flow[:-1]) / 2 * np.diff(wave["time"][window]) / middle))
    return sum(shares.values()), shares, float(np.min(total))


def report(corner, found, values, waves, terms_shown):
    names = node_names(found)
    per_net = coupled(found)
    conducting = branches(found)
    rows = []

    # impedance and own capacitance of each net before the first step
    print(f"\n{corner.name}: impedance of each bias net in the state before the first step (vd = +0.4 V)")
    print("level  net      R at 10 Hz   C from 1 GHz   C summed   R C")
    for suffix in LEVELS:
        for net, node in NETS.items():
            resistance = values[f"0.{suffix}.{net}.z_low"]
            seen = 1.0 / (2 * math.pi * AC_HIGH * values[f"0.{suffix}.{net}.z_high"])
            summed = sum(term[3] for term in breakdown(held_parameters(values, 0, suffix), per_net[net], node))
            print(f"{suffix:5s}  {net:6s} {resistance / 1e6:9.2f} M  {seen * 1e15:10.1f} fF  {summed * 1e15:7.1f} fF"
                  f"  {resistance * summed * 1e9:6.1f} ns")

    # each step's simulated kick against C dV over C
    for suffix in LEVELS:
        wave = waves[suffix]
        time = wave["time"]
        for net, node in NETS.items():
            inflow = sum(sign * wave[name] for _, _, name, sign in conducting[net])
            for state, start in enumerate(STEP_TIMES):
                stop = STEP_TIMES[state + 1] if state + 1 < len(STEP_TIMES) else math.inf
                anchor = int(np.searchsorted(time, start))
                keep = np.nonzero((time >= start) & (time < stop))[0]
                series = wave[names[node]]
                peak = int(keep[np.argmax(np.abs(series[keep] - series[anchor]))])
                simulated = series[peak] - series[anchor]

                # couple with the capacitances of the held state before the step
                terms = breakdown(held_parameters(values, state, suffix), per_net[net], node)
                total = sum(term[3] for term in terms)
                charges = []
                for path, terminal, other, capacitance in terms:
                    swing = 0.0 if other in ("vdd", "vss") else wave[names[other]][peak] - wave[names[other]][anchor]
                    charges.append((capacitance * swing, path, terminal, other, capacitance, swing))
                predicted = sum(charge[0] for charge in charges) / total

                # rebuild the kick along the path, the branch current taken as its change since the step
                rebuilt, shares, least = path_integral(wave, names, lambda signed: breakdown(signed, per_net[net], node),
                                                inflow - inflow[anchor], anchor, peak)
                rows.append((suffix, net, state, simulated, predicted, time[peak] - start, rebuilt, shares))
                print(f"\n{corner.name} Vcm {suffix}, {net}, step {HELD[state]:+g} to {HELD[state + 1]:+g} V: "
                      f"simulated {simulated * 1e3:+.1f} mV at {(time[peak] - start) * 1e9:.0f} ns, "
                      f"C dV / C {predicted * 1e3:+.1f} mV (C {total * 1e15:.1f} fF before the step), "
                      f"along the path {rebuilt * 1e3:+.1f} mV, of which the branch {shares['branch', '', ''] * 1e3:+.1f} mV, "
                      f"C down to {least * 1e15:.1f} fF")
                for charge, path, terminal, other, capacitance, swing in sorted(charges, key=lambda c: -abs(c[0]))[
                        :terms_shown]:
                    print(f"    {path:16s} {terminal} to {other:12s} {capacitance * 1e15:6.2f} fF x {swing:+7.3f} V "
                          f"= {charge * 1e15:+7.2f} fC, {charge / total * 1e3:+7.1f} mV; along the path "
                          f"{shares.get((path, terminal, other), 0.0) * 1e3:+7.1f} mV")
    return rows


def main():
    parser = argparse.ArgumentParser(description="bias-net kicks of the recovery transient against C dV / C")
    parser.add_argument("--corner", default="tt", help="corners, comma-separated (default tt)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "review" / "bias_kick"))
    parser.add_argument("--terms", type=int, default=4, help="largest charge terms shown per kick")
    args = parser.parse_args()
    kit = kits.get("sky130")
    corners = {corner.name: corner for corner in kits.corners(kit, ROOT)}
    try:
        chosen = [corners[name] for name in args.corner.split(",")]
    except KeyError as error:
        raise SystemExit(f"bias_kick: no corner {error} in the locked table")
    for corner in chosen:
        start = clock.monotonic()
        try:
            found, values, waves = run_corner(kit, corner, args.folder)
        except IllrailError as error:
            raise SystemExit(f"bias_kick: {error}")
        print(f"corner {corner.name} simulated in {clock.monotonic() - start:.1f} s", flush=True)
        rows = report(corner, found, values, waves, args.terms)
        print(f"\n{corner.name}: greatest kick of each net, simulated against C dV / C")
        for net in NETS:
            suffix, _, state, simulated, predicted, delay, rebuilt, _ = max(
                (row for row in rows if row[1] == net), key=lambda row: abs(row[3]))
            print(f"  {net:6s} {simulated * 1e3:+7.1f} mV at Vcm {suffix}, step {HELD[state]:+g} to "
                  f"{HELD[state + 1]:+g} V, {delay * 1e9:.0f} ns after it; C dV / C {predicted * 1e3:+.1f} mV, "
                  f"along the path {rebuilt * 1e3:+.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
