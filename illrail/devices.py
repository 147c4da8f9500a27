# Device helpers

import math

from illrail import ratio as ratios
from illrail.errors import IllrailError

BOLTZMANN_OVER_Q = 8.617333e-5


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def check_bins(kit, name, width, length, fingers=1):
    """Refuse a size that the kit's models do not cover or that the layout cannot draw."""
    per_finger = width / fingers
    if per_finger < kit.min_width - 1e-9:
        raise IllrailError(f"{name}: width {per_finger:g} um per finger is below the kit's minimum of {kit.min_width:g} um")
    if length > kit.max_length + 1e-9:
        raise IllrailError(f"{name}: channel of {length:g} um is longer than the kit's {kit.max_length:g} um per device")
    if length < kit.min_length - 1e-9:
        raise IllrailError(f"{name}: channel of {length:g} um is shorter than the kit's {kit.min_length:g} um")


def inversion_coefficient(table, density, length, temp):
    """ID over the specific current 2 n uCox UT^2 W/L, with n from the weak-inversion peak of gm/ID."""
    thermal = thermal_voltage(temp)
    slope_factor = 1.0 / (thermal * table.plateau(length))
    mobility, _ = ratios.mobility(table, length)
    return density / (2 * slope_factor * mobility * thermal**2)


def smallest_length(lengths, aspect, area):
    """The shortest table length whose gate area at this W/L reaches the area."""
    for length in sorted(lengths):
        if aspect * length * length >= area:
            return length
    raise IllrailError(f"no table length reaches a gate area of {area:.1f} um2 at W/L = {aspect:.3f}")


def size_input(kit, table, polarity, aspect, area, current, temp, inversion, warnings):
    length = smallest_length(table.lengths, aspect, area)
    width = round(2 * snap(aspect * length / 2, kit.grid), 6)
    density = current / (width / length)
    coefficient = inversion_coefficient(table, density, length, temp)
    if not inversion[0] <= coefficient <= inversion[1]:
        warnings.append(f"input_{polarity}: inversion coefficient {coefficient:.2f} lies outside "
                        f"{inversion[0]:g} to {inversion[1]:g}")
    return {"model": kit.device(polarity).name, "w": width, "l": length, "units": 2,
            "current_ua": round(current * 1e6, 4), "gm_id": round(table.at_density("gm_id", density, length), 3),
            "inversion": round(coefficient, 3), "area_um2": round(width * length, 2)}


def size_source(kit, table, polarity, current, gm_id, length):
    density = table.density_for_gm_id(gm_id, length)
    width = snap(current / density * length, kit.grid)
    if width < kit.min_width:
        width = kit.min_width
    density = current / (width / length)
    return {"model": kit.device(polarity).name, "w": width, "l": length, "units": 1,
            "current_ua": round(current * 1e6, 4), "gm_id": round(table.at_density("gm_id", density, length), 3),
            "vdsat_v": round(table.at_density("vdsat", density, length), 3), "area_um2": round(width * length, 2)}


def trimmed_width(kit, width, factor):
    """A width times its trim, on the grid and never under the minimum."""
    return max(kit.min_width, snap(width * factor, kit.grid))


def draw(kit, name, aspect, length):
    """Width, length and series units for a W/L, at the minimum width by length or by series units when narrow."""
    if not aspect > 0:
        raise IllrailError(f"{name}: W/L of {aspect:g} cannot be drawn")
    width = snap(aspect * length, kit.grid)
    series = 1
    if width < kit.min_width:
        width = kit.min_width
        total = kit.min_width / aspect
        series = max(1, math.ceil(total / kit.max_length - 1e-9))
        length = snap(total / series, kit.grid)
    check_bins(kit, name, width, length)
    return width, length, series


def mos_rows(name, kind, drain, gate, source, body, series):
    """One row per device, with a series stack chained through its own nets."""
    if series == 1:
        return [{"name": name, "kind": "mos", "device": kind, "nets": [drain, gate, source, body]}]
    nets = [drain] + [f"{name.lower()}_{index}" for index in range(1, series)] + [source]
    return [{"name": f"{name}_{index + 1}", "kind": "mos", "device": kind, "nets": [nets[index], gate, nets[index + 1], body]}
            for index in range(series)]
