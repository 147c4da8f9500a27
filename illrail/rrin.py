# Input stage rrin

from scipy import optimize

from illrail.devices import check_bins, size_input, size_source, smallest_length
from illrail.errors import IllrailError

PORTS = ["vdd", "vss", "inp", "inn", "fp1", "fp2", "fn1", "fn2", "biasn", "biasp"]

# name, device, drain, gate, source, body
INSTANCES = [
    ("MN1", "input_n", "fp1", "inp", "ns1", "vss"),
    ("MN2", "input_n", "fp2", "inn", "ns1", "vss"),
    ("MN3", "input_n", "ps2", "inp", "ns1", "vss"),
    ("MN4", "input_n", "ps2", "inn", "ns1", "vss"),
    ("MN5", "input_n", "fp1", "inp", "ns2", "vss"),
    ("MN6", "input_n", "fp2", "inn", "ns2", "vss"),
    ("MP1", "input_p", "fn1", "inp", "ps1", "vdd"),
    ("MP2", "input_p", "fn2", "inn", "ps1", "vdd"),
    ("MP3", "input_p", "ns2", "inp", "ps1", "vdd"),
    ("MP4", "input_p", "ns2", "inn", "ps1", "vdd"),
    ("MP5", "input_p", "fn1", "inp", "ps2", "vdd"),
    ("MP6", "input_p", "fn2", "inn", "ps2", "vdd"),
    ("MTN1", "source_n", "ns1", "biasn", "vss", "vss"),
    ("MTN2", "source_n", "ns1", "biasn", "vss", "vss"),
    ("MTN3", "source_n", "ns2", "biasn", "vss", "vss"),
    ("MTP1", "source_p", "ps1", "biasp", "vdd", "vdd"),
    ("MTP2", "source_p", "ps1", "biasp", "vdd", "vdd"),
    ("MTP3", "source_p", "ps2", "biasp", "vdd", "vdd"),
]


def size(kit, targets, ratio_data, found, nominal):
    current = targets["unit_current_ua"] * 1e-6
    gm_id = targets["gm_target_us"] / targets["unit_current_ua"]
    table_n, table_p = found[("n", nominal.name)], found[("p", nominal.name)]
    if nominal.name not in ratio_data["corners"]:
        raise IllrailError(f"ratio file has no entry for the nominal corner {nominal.name}")
    measured = float(ratio_data["corners"][nominal.name]["ratio_p_to_n"])

    # n pair from the gm target
    area_n = (kit.device("n").pelgrom_mv_um / targets["pair_sigma_mv"]) ** 2
    trial = table_n.density_for_gm_id(gm_id, table_n.lengths[-1])
    aspect_n = (current / 2) / trial
    length_n = smallest_length(table_n.lengths, aspect_n, area_n)
    aspect_n = (current / 2) / table_n.density_for_gm_id(gm_id, length_n)
    warnings = []
    input_n = size_input(kit, table_n, "n", aspect_n, area_n, current / 2, nominal.temp, targets["inversion"], warnings)

    # p pair from the measured ratio
    area_p = (kit.device("p").pelgrom_mv_um / targets["pair_sigma_mv"]) ** 2
    aspect_p = (input_n["w"] / input_n["l"]) / measured
    input_p = size_input(kit, table_p, "p", aspect_p, area_p, current / 2, nominal.temp, targets["inversion"], warnings)

    # unit sources
    source_n = size_source(kit, table_n, "n", current, targets["source_gm_id"], targets["source_length_um"])
    source_p = size_source(kit, table_p, "p", current, targets["source_gm_id"], targets["source_length_um"])

    devices = {"input_n": input_n, "input_p": input_p, "source_n": source_n, "source_p": source_p}
    for name, device in devices.items():
        check_bins(kit, name, device["w"] / device["units"], device["l"])
    return {
        "ports": PORTS,
        "ratio_used": measured,
        "ratio_corner": nominal.name,
        "gate_area_target_um2": {"n": round(area_n, 2), "p": round(area_p, 2)},
        "warnings": warnings,
        "devices": devices,
        "instances": [dict(zip(("name", "device", "d", "g", "s", "b"), row)) for row in INSTANCES],
    }


def operating_point(table, polarity, density, length, vcm, vdd):
    """Source voltage, body bias and gm/ID of an input device at a common-mode level."""

    def source_of(bias):
        vgs = table.at_density("vgs", density, length, bias)
        return vcm - vgs if polarity == "n" else vcm + vgs

    def body_of(source):
        return max(source, 0.0) if polarity == "n" else max(vdd - source, 0.0)

    # solve for the body bias that the device's own source voltage gives it
    mismatch = lambda bias: body_of(source_of(bias)) - bias
    bias = 0.0 if mismatch(0.0) <= 0 else optimize.brentq(mismatch, 0.0, vdd, xtol=1e-6)
    return source_of(bias), bias, table.at_density("gm_id", density, length, bias)


def side(design, table, polarity, vcm, vdd, current):
    """gm of one input device at I/2 and whether its tail source keeps its headroom."""
    device = design["rrin"]["devices"][f"input_{polarity}"]
    tail = design["rrin"]["devices"][f"source_{polarity}"]
    density = (current / 2) / (device["w"] / device["l"])
    source, bias, gm_id = operating_point(table, polarity, density, device["l"], vcm, vdd)
    headroom = tail_headroom(table, tail, current)
    active = source >= headroom if polarity == "n" else source <= vdd - headroom
    return {"active": bool(active), "gm_us": gm_id * current / 2 * 1e6, "source_v": source, "body_v": bias}


def tail_headroom(table, tail, current):
    return table.at_density("vdsat", current / (tail["w"] / tail["l"]), tail["l"])


def gm(design, found, corner, vcm, vdd, current=None):
    """Differential Gm in uS: two pairs of the active polarities, each device at I/2 of the unit current."""
    current = design["unit_current_ua"] * 1e-6 if current is None else current
    n_side = side(design, found[("n", corner)], "n", vcm, vdd, current)
    p_side = side(design, found[("p", corner)], "p", vcm, vdd, current)
    if n_side["active"] and p_side["active"]:
        gm = n_side["gm_us"] + p_side["gm_us"]
    elif n_side["active"]:
        gm = 2 * n_side["gm_us"]
    elif p_side["active"]:
        gm = 2 * p_side["gm_us"]
    else:
        raise IllrailError(f"at {corner}, Vcm = {vcm:g} V neither input polarity has headroom")
    return gm, n_side, p_side


