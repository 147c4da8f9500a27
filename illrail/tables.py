# Device tables from ngspice sweeps

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from illrail import kit as kits
from illrail import ngspice
from illrail.errors import IllrailError

QUANTITIES = ("id", "gm", "gds", "vdsat")
STEP = 0.01
WEAK_FLOOR = 1e-9


def instance(length_index, bias_index):
    return f"x{length_index}_{bias_index}"


def sweep_deck(kit, device, corner):
    """One deck per device and corner: every length and body bias on one gate sweep up to the corner's supply."""
    sign = 1 if device.polarity == "n" else -1
    lines = [f"* {device.name} sweep at {corner.name}",
             f".lib {kit.model_path()} {corner.process}",
             f".option temp={corner.temp:g}",
             "vg g 0 0",
             f"vd d 0 {sign * kit.table_vds:g}"]
    saves = []
    for j, bias in enumerate(kit.body_biases):
        lines.append(f"vb{j} b{j} 0 {-sign * bias:g}")
    for i, length in enumerate(kit.lengths):
        for j, _ in enumerate(kit.body_biases):
            name = instance(i, j)
            lines.append(f"vm{i}_{j} d d{i}_{j} 0")
            lines.append(f"{name} d{i}_{j} g 0 b{j} {device.subckt} w={kit.table_width:g} l={length:g} nf=1")
            inner = f"@m.{name}.m{device.subckt}"
            saves += [f"{inner}[{quantity}]" for quantity in QUANTITIES[1:]]
    stop = sign * corner.vdd
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(["all"] + saves),
              f"dc vg 0 {stop:g} {sign * STEP:g}"]
    names = []
    for i, _ in enumerate(kit.lengths):
        for j, _ in enumerate(kit.body_biases):
            inner = f"@m.{instance(i, j)}.m{device.subckt}"
            lines.append(f"let id_{i}_{j} = {sign}*i(vm{i}_{j})")
            lines.append(f"let gm_{i}_{j} = {inner}[gm]")
            lines.append(f"let gds_{i}_{j} = {inner}[gds]")
            lines.append(f"let vdsat_{i}_{j} = abs({inner}[vdsat])")
            names += [f"{quantity}_{i}_{j}" for quantity in QUANTITIES]
    lines += ["wrdata sweep.txt " + " ".join(names), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def width_deck(kit, device, corner):
    """One deck per device and corner: every width at a few lengths, body at the source."""
    sign = 1 if device.polarity == "n" else -1
    lines = [f"* {device.name} width sweep at {corner.name}", f".lib {kit.model_path()} {corner.process}",
             f".option temp={corner.temp:g}", "vg g 0 0", f"vd d 0 {sign * kit.table_vds:g}"]
    names = []
    for i, width in enumerate(kit.widths):
        for j, length in enumerate(kit.width_lengths):
            lines.append(f"vw{i}_{j} d dw{i}_{j} 0")
            lines.append(f"xw{i}_{j} dw{i}_{j} g 0 0 {device.subckt} w={width:g} l={length:g} nf=1")
            names.append(f"id_{i}_{j}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {sign * corner.vdd:g} {sign * STEP:g}"]
    lines += [f"let id_{i}_{j} = {sign}*i(vw{i}_{j})" for i in range(len(kit.widths)) for j in range(len(kit.width_lengths))]
    lines += ["wrdata widths.txt " + " ".join(names), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_width_sweep(path, widths, lengths, stop=3.3):
    """Parse the width sweep into an array[width, length, point] of drain current."""
    path = Path(path)
    if not path.exists():
        raise IllrailError(f"width sweep output {path} not found")
    lines = path.read_text().splitlines()
    if len(lines) < 11:
        raise IllrailError(f"width sweep output {path} holds only {len(lines)} lines")
    expected = [f"id_{i}_{j}" for i in range(len(widths)) for j in range(len(lengths))]
    if lines[0].split()[1:] != expected:
        raise IllrailError(f"width sweep output {path}: header does not list the expected {len(expected)} columns")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise IllrailError(f"width sweep output {path} holds a line that is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(expected) + 1 or not np.all(np.isfinite(data)):
        raise IllrailError(f"width sweep output {path} has ragged or non-finite rows")
    if abs(abs(data[-1, 0]) - stop) > STEP / 2:
        raise IllrailError(f"width sweep output {path} stops at {abs(data[-1, 0]):g} V, not {stop:g} V")
    return np.abs(data[:, 0]), data[:, 1:].T.reshape(len(widths), len(lengths), len(data))


def read_sweep(path, lengths, biases, stop=3.3):
    """Parse wrdata output into {quantity: array[length, bias, point]} and the gate voltages."""
    path = Path(path)
    if not path.exists():
        raise IllrailError(f"sweep output {path} not found")
    text = path.read_text()
    if not text.endswith("\n"):
        raise IllrailError(f"sweep output {path} ends in the middle of a line")
    lines = text.splitlines()
    if not lines:
        raise IllrailError(f"sweep output {path} is empty")
    header = lines[0].split()
    expected = [f"{quantity}_{i}_{j}" for i in range(len(lengths)) for j in range(len(biases)) for quantity in QUANTITIES]
    if header[1:] != expected:
        raise IllrailError(f"sweep output {path}: header does not list the expected {len(expected)} columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise IllrailError(f"sweep output {path}: line {number} is not numeric: {line[:60]!r}") from None
        if len(values) != len(header):
            raise IllrailError(f"sweep output {path}: line {number} has {len(values)} columns, not {len(header)}")
        if not all(math.isfinite(value) for value in values):
            raise IllrailError(f"sweep output {path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 10:
        raise IllrailError(f"sweep output {path}: only {len(rows)} points")
    data = np.array(rows)
    vgs = np.abs(data[:, 0])
    if abs(vgs[-1] - stop) > STEP / 2:
        raise IllrailError(f"sweep output {path} stops at {vgs[-1]:g} V, not {stop:g} V")
    table = {}
    for k, quantity in enumerate(QUANTITIES):
        columns = data[:, 1:][:, k::len(QUANTITIES)]
        table[quantity] = columns.T.reshape(len(lengths), len(biases), len(rows))
    return vgs, table


def build_one(kit, device, corner, folder):
    run_folder = Path(folder) / f"{device.polarity}_{corner.name}"
    ngspice.run(sweep_deck(kit, device, corner), run_folder, "sweep")
    vgs, table = read_sweep(run_folder / "sweep.txt", kit.lengths, kit.body_biases, corner.vdd)
    ngspice.run(width_deck(kit, device, corner), run_folder, "widths")
    gates, currents = read_width_sweep(run_folder / "widths.txt", kit.widths, kit.width_lengths, corner.vdd)
    if len(gates) != len(vgs) or np.max(np.abs(gates - vgs)) > 1e-6:
        raise IllrailError(f"the width sweep of {device.name} at {corner.name} does not share the gate points")
    return {"device": device.name, "polarity": device.polarity, "corner": corner.name, "temp": corner.temp,
            "process": corner.process, "width": kit.table_width, "vds": kit.table_vds, "lengths": list(kit.lengths), "body_biases": list(kit.body_biases),
            "vgs": vgs.tolist(), **{quantity: table[quantity].tolist() for quantity in QUANTITIES},
            "widths": list(kit.widths), "width_lengths": list(kit.width_lengths), "width_id": currents.tolist()}


def table_path(folder, polarity, corner):
    return Path(folder) / f"{polarity}_{corner}.json"


def build(kit, root=".", folder=None, workers=2, force=False, extra=()):
    """Sweep both devices at every corner of the locked table and at the extra corners; cached by file."""
    folder = Path(folder or Path(root) / "build" / "tables" / kit.name)
    corners = kits.corners(kit, root) + list(extra)
    jobs = [(device, corner) for corner in corners for device in kit.devices.values()
            if force or not table_path(folder, device.polarity, corner.name).exists()]

    def work(job):
        device, corner = job
        print(f"tables: {device.name} at {corner.name}", flush=True)
        data = build_one(kit, device, corner, folder / "runs")
        table_path(folder, device.polarity, corner.name).write_text(json.dumps(data))
        return job

    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        list(pool.map(work, jobs))
    return folder


class Table:
    """One device at one corner, with lookups by length, body bias and current density."""

    def __init__(self, data, source="table"):
        try:
            self.device = data["device"]
            self.polarity = data["polarity"]
            self.corner = data["corner"]
            self.temp = float(data["temp"])
            self.width = float(data["width"])
            self.lengths = [float(value) for value in data["lengths"]]
            self.body_biases = [float(value) for value in data["body_biases"]]
            self.vgs = np.array(data["vgs"], dtype=float)
            self.data = {quantity: np.array(data[quantity], dtype=float) for quantity in QUANTITIES}
            self.widths = [float(value) for value in data["widths"]]
            self.width_lengths = [float(value) for value in data["width_lengths"]]
            self.width_id = np.array(data["width_id"], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise IllrailError(f"{source}: not a device table ({error!r}); run 'illrail tables --force'") from None
        if self.width_id.shape != (len(self.widths), len(self.width_lengths), len(self.vgs)):
            raise IllrailError(f"{source}: width sweep has shape {self.width_id.shape}")
        shape = (len(self.lengths), len(self.body_biases), len(self.vgs))
        for quantity, values in self.data.items():
            if values.shape != shape:
                raise IllrailError(f"{source}: {quantity} has shape {values.shape}, not {shape}")

    @classmethod
    def load(cls, folder, polarity, corner):
        path = table_path(folder, polarity, corner)
        if not path.exists():
            raise IllrailError(f"device table {path} not found; run 'illrail tables' first")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise IllrailError(f"device table {path} is garbled: {error}") from None
        return cls(data, str(path))

    def index(self, length, bias=0.0):
        for i, value in enumerate(self.lengths):
            if abs(value - length) < 1e-9:
                break
        else:
            raise IllrailError(f"{self.device}: no table at L = {length:g} um (lengths {self.lengths})")
        for j, value in enumerate(self.body_biases):
            if abs(value - bias) < 1e-9:
                return i, j
        raise IllrailError(f"{self.device}: no table at body bias {bias:g} V")

    def curve(self, quantity, length, bias=0.0):
        i, j = self.index(length, bias)
        return self.data[quantity][i, j]

    def density(self, length, bias=0.0):
        """Drain current per square (A), against gate voltage."""
        return self.curve("id", length, bias) / (self.width / length)

    def gm_id(self, length, bias=0.0):
        current = self.curve("id", length, bias)
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(current > 0, self.curve("gm", length, bias) / current, 0.0)

    def _rising(self, length, bias):
        """Indices of the sweep above the leakage floor, where the current rises at every step."""
        densities = self.density(length, bias)
        flat = np.nonzero(np.diff(densities) <= 0)[0]
        start = int(flat[-1]) + 1 if len(flat) else 0
        if len(densities) - start < 10:
            raise IllrailError(f"{self.device} at {self.corner}, L = {length:g}: current does not rise with gate voltage")
        return np.arange(start, len(densities))

    def rising_curve(self, length, bias=0.0):
        """Gate voltages and current per square over the part of the sweep above the leakage floor."""
        usable = self._rising(length, bias)
        return self.vgs[usable], self.density(length, bias)[usable]

    def _at_density(self, quantity, density, length, bias):
        usable = self._rising(length, bias)
        logs = np.log(self.density(length, bias)[usable])
        target = math.log(density)
        if target < logs[0] or target > logs[-1]:
            raise IllrailError(f"{self.device} at {self.corner}, L = {length:g}: current density "
                               f"{density:.3g} A/sq lies outside the table")
        if quantity == "vgs":
            values = self.vgs[usable]
        elif quantity == "gm_id":
            values = self.gm_id(length, bias)[usable]
        else:
            values = self.curve(quantity, length, bias)[usable]
        return float(np.interp(target, logs, values))

    def at_density(self, quantity, density, length, bias=0.0):
        """A quantity at a drain current per square, interpolated in log current and in body bias."""
        if bias <= self.body_biases[0]:
            return self._at_density(quantity, density, length, self.body_biases[0])
        if bias >= self.body_biases[-1]:
            return self._at_density(quantity, density, length, self.body_biases[-1])
        upper = next(k for k, value in enumerate(self.body_biases) if value >= bias)
        low, high = self.body_biases[upper - 1], self.body_biases[upper]
        share = (bias - low) / (high - low)
        first = self._at_density(quantity, density, length, low)
        second = self._at_density(quantity, density, length, high)
        return first + share * (second - first)

    def _density_at_vgs(self, vgs, length, bias):
        usable = self._rising(length, bias)
        gates = self.vgs[usable]
        if vgs < gates[0] or vgs > gates[-1]:
            raise IllrailError(f"{self.device} at {self.corner}, L = {length:g}: gate voltage {vgs:.3f} V "
                               f"lies outside the table")
        return float(np.exp(np.interp(vgs, gates, np.log(self.density(length, bias)[usable]))))

    def density_at_vgs(self, vgs, length, bias=0.0):
        """The current per square at a gate voltage, interpolated in log current and in body bias."""
        if bias <= self.body_biases[0]:
            return self._density_at_vgs(vgs, length, self.body_biases[0])
        if bias >= self.body_biases[-1]:
            return self._density_at_vgs(vgs, length, self.body_biases[-1])
        upper = next(k for k, value in enumerate(self.body_biases) if value >= bias)
        low, high = self.body_biases[upper - 1], self.body_biases[upper]
        share = (bias - low) / (high - low)
        first = math.log(self._density_at_vgs(vgs, length, low))
        second = math.log(self._density_at_vgs(vgs, length, high))
        return math.exp(first + share * (second - first))

    def width_factor(self, width, length, vgs):
        """Current per square at a width, over that of the table width, at one gate voltage."""
        if not self.widths[0] - 1e-9 <= width:
            raise IllrailError(f"{self.device}: width {width:g} um lies below the width sweep")
        column = min(range(len(self.width_lengths)), key=lambda k: abs(math.log(self.width_lengths[k] / length)))
        reference = self.widths.index(self.width)
        point = float(np.interp(vgs, self.vgs, np.arange(len(self.vgs))))
        low = int(min(math.floor(point), len(self.vgs) - 2))
        share = point - low

        def density(index):
            values = self.width_id[index, column, low:low + 2] / self.widths[index]
            return values[0] + share * (values[1] - values[0])

        base = density(reference)
        if not base > 0:
            raise IllrailError(f"{self.device}: no current at {vgs:.3f} V in the width sweep")
        ratios = [density(index) / base for index in range(len(self.widths))]

        # the narrow-width effect has faded by the widest point of the sweep, so wider devices take its ratio
        if width >= self.widths[-1]:
            return ratios[-1]
        return float(np.interp(math.log(width), np.log(self.widths), ratios))

    def at_current(self, quantity, current, width, length, bias=0.0):
        """A quantity of a device of this width at a drain current, with the width sweep's correction."""
        length_table = min(self.lengths, key=lambda value: abs(value - length))
        target = current / (width / length)
        density = target
        for _ in range(6):
            gate = self.at_density("vgs", density, length_table, bias)
            density = target / self.width_factor(width, length, gate)
        return self.at_density(quantity, density, length_table, bias)

    def density_for_gm_id(self, target, length, bias=0.0):
        """The current per square at which gm/ID falls through a target on the strong-inversion side."""
        usable = self._rising(length, bias)
        densities, ratios = self.density(length, bias)[usable], self.gm_id(length, bias)[usable]
        above = np.nonzero(ratios >= target)[0]
        if len(above) == 0 or above[-1] == len(ratios) - 1:
            raise IllrailError(f"{self.device} at {self.corner}, L = {length:g}: gm/ID of {target:g} S/A "
                               f"is not reached in the table (greatest {ratios.max():.3g})")
        k = int(above[-1])
        share = (ratios[k] - target) / (ratios[k] - ratios[k + 1])
        return float(np.exp(np.log(densities[k]) + share * (np.log(densities[k + 1]) - np.log(densities[k]))))

    def plateau(self, length, bias=0.0, floor=WEAK_FLOOR):
        """The greatest gm/ID at currents of at least the floor per square, taken as the weak-inversion value."""
        usable = self._rising(length, bias)
        densities, ratios = self.density(length, bias)[usable], self.gm_id(length, bias)[usable]
        inside = densities >= floor
        if not inside.any():
            raise IllrailError(f"{self.device} at {self.corner}, L = {length:g}: no current above {floor:g} A/sq")
        return float(ratios[inside].max())


def nearest(table, length):
    """The table length closest to a drawn channel, whose density curve stands in for it."""
    return min(table.lengths, key=lambda value: abs(value - length))


def vgs_at(table, current, width, length, bias=0.0):
    return table.at_current("vgs", current, width, length, bias)


def current_at(table, cell, vgs, bias=0.0):
    """Drain current of a device at a gate voltage, with the width sweep's correction."""
    length = cell["l"] * cell["series"]
    density = table.density_at_vgs(vgs, nearest(table, length), bias) * table.width_factor(cell["w"], length, vgs)
    return density * cell["w"] / length


def vdsat_at(table, current, width, length, bias=0.0):
    return table.at_current("vdsat", current, width, length, bias)


def conductance_share(table, current, width, length):
    """gds/ID of a device at its current, from the table taken at a drain-source voltage of 1 V."""
    gate = vgs_at(table, current, width, length)
    density = current / (width / length) / table.width_factor(width, length, gate)
    scale = table.width / nearest(table, length)
    return table.at_density("gds", density, nearest(table, length)) / (density * scale)


def load_all(kit, root=".", folder=None):
    folder = Path(folder or Path(root) / "build" / "tables" / kit.name)
    found = {}
    for corner in kits.corners(kit, root):
        for polarity in kit.devices:
            found[(polarity, corner.name)] = Table.load(folder, polarity, corner.name)
    return found
