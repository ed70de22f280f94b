import math
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
TINT = 58e-6
F_LOW = 1.0  # integration starts here
GRID_LOW = 10.0  # the grid must start below this
GRID_HIGH = 10e6  # and end above this
AVERAGE_ABOVE = 200.0  # in cycles of 1/Tint; above it sin^2 is replaced by its mean, 1/2

# Trim codes of the front end: both ends of the range a trim reaches, and the idle mid code
CODES = (0, 64, 127)
MID_CODE = 64

# Front-end device groups, by top instance and then by the path inside the skim cell
TOP_GROUPS = {"xinj": "mn1", "xblind": "replica", "rblind_noise": "replica", "xbias": "place"}
SKIM_GROUPS = [
    ("replica", r"^(xmrs\d+|xmri\d+|xmpr\d+|xrr\d+|xma\d[ab]?|xcc\d+)\."),
    ("skim_out", r"^(xro|xmo)\."),
    ("dac", r"^(xrt|xmt[ab]|xmnr\d+[a-e]|xmb\d+u\d+[a-e]|xmbx[a-e]|xms\d+|xmk\d+|xmkx|xmsp|xmcp|xmsn|xmcn"
            r"|xmmd\d+[a-h]|xmmo[a-h]|xmsd[a-h]|xmsc[a-h]|xmnd\d+[a-h]|xmno[a-h])\."),
]
CURRENT_GROUPS = ["mn1", "replica", "skim_out", "dac", "place", "skim_other", "switches", "other"]

SWITCHES = "switches.txt"  # the deck's fully-on switches: device, gds at the operating point, probe
PROBE_PREFIX = "rprobe_"  # the deck's noisy probe resistors, one across each switch or group
INT_PROBE = "rprobe_summing"  # at int; ngspice drops the generators of a name ending in "int"
RS_PROBE = "rprobe_rs"
RS_PARTS = ("xskim.xro.rbody", "xskim.xro.rhead")
CHANNEL = "#channel"  # key suffix of a switch's channel noise counted as 4kT gds
TOTAL_TOLERANCE = 1e-3  # the devices must account for the total within this share
OTA_TOPS = ("xctia", "xbias_c")
ANCHORS = {"integrator": ("anchor_ctia_out_mv", "anchor_b_mv"), "capacitance": ("anchor_b_sample_mv",)}


class BenchError(Exception):
    pass


# READING

def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    if not os.path.isfile(path):
        raise BenchError(f"missing file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2 or not rows:
        raise BenchError(f"{path}: no header or no data")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise BenchError(f"{path}: rows do not match the {width} names of the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: garbled number ({error})") from None
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, data[:, index])
    if header[0] != "frequency":
        raise BenchError(f"{path}: first column is {header[0]}, not frequency")
    check_grid(columns["frequency"], path)
    return columns


def read_values(path):
    """Lines 'name = value' as ngspice's print line writes them."""
    if not os.path.isfile(path):
        raise BenchError(f"missing file {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if not match:
                if line.strip():
                    raise BenchError(f"{path}: garbled line {line.strip()!r}")
                continue
            number = float(match.group(2))
            if not math.isfinite(number):
                raise BenchError(f"{path}: {match.group(1)} is not finite")
            values[match.group(1)] = number
    return values


def check_grid(frequency, path):
    if frequency.size < 2 or not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: frequency grid is not increasing")
    if frequency[0] >= GRID_LOW or frequency[-1] <= GRID_HIGH:
        raise BenchError(f"{path}: grid {frequency[0]:g} to {frequency[-1]:g} Hz must reach below "
                         f"{GRID_LOW:g} Hz and above {GRID_HIGH:g} Hz")


def check_density(values, name):
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BenchError(f"{name}: density not finite or negative")
    return values


# DEVICE CONTRIBUTIONS

def device_columns(columns):
    """Per-device output densities (V/rtHz) by instance path; a device is a column with its own generators.

    Every other noise column must be a generator of one of these devices, so that no noise escapes the sum.
    """
    devices = {}
    for name in columns:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if name + ".id" in columns or name + "_thermal" in columns:
            devices[instance_path(name)] = name
    owners = set(devices.values())
    for name in columns:
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum") or name in owners:
            continue
        heads = [name[:-len(suffix)] for suffix in ("_thermal", "_1overf") if name.endswith(suffix)]
        heads.append(name.rpartition(".")[0])
        if not any(head in owners for head in heads):
            raise BenchError(f"noise column {name} belongs to no device")
    return devices


def instance_path(name):
    """'onoise.m.xskim.xmo.msky130...' and 'onoise_r.xskim.xro.rbody' give 'xskim.xmo.msky130...', 'xskim.xro.rbody'."""
    for prefix in ("onoise.m.", "onoise_r.", "onoise_"):
        if name.startswith(prefix):
            return name[len(prefix):]
    return name


def read_switches(path):
    """The deck's fully-on switches at its code: {device: (gds in S, probe)}."""
    if not os.path.isfile(path):
        raise BenchError(f"missing file {path}")
    switches = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                gds = float(fields[1]) if len(fields) == 3 else math.nan
            except ValueError:
                gds = math.nan
            if not (math.isfinite(gds) and gds > 0) or not fields[2].startswith(PROBE_PREFIX):
                raise BenchError(f"{path}: garbled line {line.strip()!r}")
            if fields[0] in switches:
                raise BenchError(f"{path}: {fields[0]} declared twice")
            switches[fields[0]] = (gds, fields[2])
    if not switches:
        raise BenchError(f"{path}: no switch declared")
    return switches


def probe_power(columns, devices, probe):
    """Output power density of the probe's own 4kT/R."""
    if probe not in devices:
        raise BenchError(f"no probe {probe} in the noise run")
    return check_density(columns[devices[probe]], probe) ** 2


def power_sum(columns, switches=None, probe_ohm=None):
    """Squared output densities by device, with each declared switch's channel noise taken as 4kT gds.

    A fully-on nfet_g5v0d10v5 reports its channel noise as a negative power, which shows as NaN in its
    own column. For every switch the deck declares fully on, the kit's channel term is dropped and
    4kT gds is counted through the transimpedance of the probe across it: the probe's output power
    times gds times its resistance. The probes themselves are left out. The devices, as the kit gives
    them, must account for the reported total, which they exceed only by the negative channel terms.
    """
    switches = switches or {}
    total = check_density(columns["onoise_spectrum"], "onoise_spectrum") ** 2
    devices = device_columns(columns)
    powers = {}
    accounted = np.zeros_like(total)
    for path, name in devices.items():
        if path.startswith(PROBE_PREFIX):
            accounted += check_density(columns[name], name) ** 2
            continue
        density = columns[name]
        if path in switches:
            if name + ".id" not in columns:
                raise BenchError(f"{path}: declared a fully-on switch but has no channel noise column")
            parts = [other for other in columns if other.startswith(name + ".") and other != name + ".id"]
            power = sum((check_density(columns[part], part) ** 2 for part in parts), np.zeros_like(total))
            accounted += density ** 2 if np.all(np.isfinite(density)) else power
            gds, probe = switches[path]
            if probe_ohm is None:
                raise BenchError("switches declared without a probe resistance")
            powers[path] = power
            powers[path + CHANNEL] = probe_power(columns, devices, probe) * gds * probe_ohm
            continue
        if not np.all(np.isfinite(density)):
            raise BenchError(f"{path}: negative channel noise on a device the deck does not declare fully on")
        powers[path] = check_density(density, name) ** 2
        accounted += powers[path]
    missing = [path for path in switches if path not in devices]
    if missing:
        raise BenchError(f"declared switch {missing[0]} is not in the noise run")
    if np.any(total > accounted * (1 + TOTAL_TOLERANCE) + 1e-40):
        raise BenchError("the total holds noise that no listed device accounts for")
    return powers, sum(powers.values())


def split_path(path):
    """'xskim.xmo.msky130...' gives ('xskim', 'xmo.msky130...')."""
    top, _, inner = path.partition(".")
    return top, inner


def group_of(path):
    """A device's group; a switch's channel term goes with the DAC if the switch is the DAC's, else to switches."""
    if path.endswith(CHANNEL):
        return "dac" if group_of(path[:-len(CHANNEL)]) == "dac" else "switches"
    top, inner = split_path(path)
    if top in TOP_GROUPS:
        return TOP_GROUPS[top]
    if top == "xskim":
        for group, pattern in SKIM_GROUPS:
            if re.match(pattern, inner):
                return group
        return "skim_other"
    return "other"


# WEIGHTING

def fine_grid(frequency, low=F_LOW):
    """Points for the oscillating weights: log spacing at low frequency, 40 a cycle of 1/Tint up to the mean."""
    top = min(AVERAGE_ABOVE / TINT, frequency[-1])
    low_part = np.geomspace(low, 1.0 / TINT, 2000)
    linear = np.arange(1.0 / TINT, top, 1.0 / (40 * TINT))
    oscillating = np.unique(np.concatenate([low_part, linear, [top]]))
    averaged = np.geomspace(top, frequency[-1], 2000) if frequency[-1] > top else np.array([])
    return oscillating, averaged


def interpolate(frequency, density, points):
    """Density at the points: log-log between grid points when it is positive, else linear in log frequency.

    Below the grid it follows the first segment's log-log slope, held between -2 and 0.
    """
    log_f = np.log(frequency)
    if np.all(density > 0):
        values = np.exp(np.interp(np.log(points), log_f, np.log(density)))
    else:
        values = np.interp(np.log(points), log_f, density)
    below = points < frequency[0]
    if np.any(below):
        slope = 0.0
        if density[0] > 0 and density[1] > 0:
            slope = math.log(density[1] / density[0]) / (log_f[1] - log_f[0])
            slope = min(max(slope, -2.0), 0.0)
        values[below] = density[0] * (points[below] / frequency[0]) ** slope
    return values


def integrate_weighted(frequency, density, weight, mean_weight):
    """Integral from F_LOW of density times weight(f); above the averaging edge mean_weight(f) stands in."""
    oscillating, averaged = fine_grid(frequency)
    total = np.trapezoid(interpolate(frequency, density, oscillating) * weight(oscillating), oscillating)
    if averaged.size:
        total += np.trapezoid(interpolate(frequency, density, averaged) * mean_weight(averaged), averaged)
    return total


def current_variance(frequency, density, cint):
    """Output variance (V^2) of a one-sided current density (A^2/Hz) integrated on cint over Tint."""
    scale = (TINT / cint) ** 2

    def weight(f):
        return scale * np.sinc(f * TINT) ** 2  # numpy's sinc is sin(pi x)/(pi x)

    def mean_weight(f):
        return scale / (2 * (np.pi * f * TINT) ** 2)

    return integrate_weighted(frequency, density, weight, mean_weight)


def cds_variance(frequency, density):
    """Variance (V^2) of a voltage density (V^2/Hz) taken as the difference of two samples Tint apart."""
    def weight(f):
        return 4 * np.sin(np.pi * f * TINT) ** 2

    def mean_weight(f):
        return 2.0 + 0 * f

    return integrate_weighted(frequency, density, weight, mean_weight)


def plain_variance(frequency, density):
    """Variance (V^2) of a voltage density (V^2/Hz) read once, from F_LOW to the top of the grid."""
    points = np.geomspace(F_LOW, frequency[-1], 20000)
    return np.trapezoid(interpolate(frequency, density, points), points)


def ktc(temperature_c, capacitance):
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def at_frequency(frequency, values, target):
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(math.log(frequency[index] / target)) > 0.1:
        raise BenchError(f"no grid point near {target:g} Hz")
    return values[index]


def capacitance(ac, name):
    value = at_frequency(ac["frequency"], ac[name], 1e3)
    low = at_frequency(ac["frequency"], ac[name], 1e2)
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{name}: capacitance {value} not positive")
    if abs(low / value - 1) > 0.05:
        raise BenchError(f"{name}: capacitance moves from {low:g} at 100 Hz to {value:g} at 1 kHz")
    return value


# FIGURES

def same_grid(frequency, table, name):
    if table["frequency"].shape != frequency.shape or not np.allclose(table["frequency"], frequency):
        raise BenchError(f"{name}: frequency grid differs from the front end's")


def current_mv(frequency, power, cint):
    return math.sqrt(current_variance(frequency, power, cint)) * 1e3


def front_figures(folder, temperature_c, cint):
    """Current noise at int at one code: the total, each group's share, and the deck's own checks."""
    op = read_values(os.path.join(folder, "op.txt"))
    front = read_table(os.path.join(folder, "noise_front.txt"))
    switches = read_switches(os.path.join(folder, SWITCHES))
    frequency = front["frequency"]
    four_kt = 4 * BOLTZMANN * (temperature_c + 273.15)
    probe_ohm = op["rprobe_ohm"]
    if not probe_ohm > 0:
        raise BenchError(f"{folder}: probe resistance {probe_ohm} not positive")

    # transimpedance at int, forward from the noise run's own gain
    onoise = check_density(front["onoise_spectrum"], "onoise_spectrum")
    inoise = check_density(front["inoise_spectrum"], "inoise_spectrum")
    if np.any(inoise <= 0):
        raise BenchError(f"{folder}: zero input-referred density")
    z_squared = (onoise / inoise) ** 2

    powers, corrected = power_sum(front, switches, probe_ohm)
    current = corrected / z_squared
    figures = {"noise_current_mv": current_mv(frequency, current, cint)}
    groups = {name: np.zeros_like(frequency) for name in CURRENT_GROUPS}
    for path, power in powers.items():
        groups[group_of(path)] += power
    for name in CURRENT_GROUPS:
        figures[f"share_{name}_mv"] = current_mv(frequency, groups[name] / z_squared, cint)
    devices = device_columns(front)
    mn1 = [path for path in devices if split_path(path)[0] == "xinj" and split_path(path)[1].startswith("xmn1.")]
    if len(mn1) != 1:
        raise BenchError("MN1 not found among the front-end devices")
    mn1_power = powers[mn1[0]] / z_squared
    mn1_flicker = check_density(front[devices[mn1[0]] + ".1overf"], mn1[0]) ** 2 / z_squared
    figures["share_mn1_flicker_mv"] = current_mv(frequency, mn1_flicker, cint)
    figures["share_mn1_channel_mv"] = current_mv(frequency, np.maximum(mn1_power - mn1_flicker, 0), cint)

    # the same window through the probe at int, whose transimpedance comes from the adjoint solve
    probe_z_squared = probe_power(front, devices, INT_PROBE) * probe_ohm / four_kt
    figures["transfer_check"] = math.sqrt(current_variance(frequency, corrected / probe_z_squared, cint)
                                          / current_variance(frequency, current, cint))

    # Rs against 4kT/R from its operating point, at 10 kHz, through the probe across it
    rs_power = 0.0
    for part in RS_PARTS:
        if part not in devices:
            raise BenchError(f"{folder}: no noise column for {part}")
        rs_power += at_frequency(frequency, powers[part], 1e4)
    rs_ohm = op["rs_kohm"] * 1e3
    rs_probe = at_frequency(frequency, probe_power(front, devices, RS_PROBE), 1e4)
    figures["res_4ktr_ratio"] = rs_power * rs_ohm / (rs_probe * probe_ohm)

    for name in ("anchor_int_mv", "dac_source_na", "dac_sink_na", "col_v", "pixel_current_ua"):
        figures[name] = op[name]
    return figures, frequency, mn1_power, op


def farthest_from_one(values):
    return max(values, key=lambda value: abs(value - 1))


def evaluate(folder, temperature_c):
    capacitance_op = read_values(os.path.join(folder, "capacitance", "op.txt"))
    capacitance_ac = read_table(os.path.join(folder, "capacitance", "ac.txt"))
    cint = capacitance(capacitance_ac, "c_int")
    c_clamp = capacitance(capacitance_ac, "c_clamp")
    c_sample = capacitance(capacitance_ac, "c_sample")
    figures = {}

    # front end at each code
    fronts = {}
    for code in CODES:
        fronts[code] = front_figures(os.path.join(folder, f"front_{code}"), temperature_c, cint)
    frequency = fronts[MID_CODE][1]
    for code in CODES:
        same_grid(frequency, {"frequency": fronts[code][1]}, f"front_{code}")

    # OTA through the CDS difference
    integrator_op = read_values(os.path.join(folder, "integrator", "op.txt"))
    ota = read_table(os.path.join(folder, "integrator", "noise_ota.txt"))
    same_grid(frequency, ota, "noise_ota")
    ota_power = np.zeros_like(frequency)
    for path, name in device_columns(ota).items():
        if split_path(path)[0] in OTA_TOPS:
            ota_power += check_density(ota[name], name) ** 2
    figures["noise_ota_mv"] = math.sqrt(cds_variance(frequency, ota_power)) * 1e3

    # output chain, read once
    chain = read_table(os.path.join(folder, "chain", "noise_chain.txt"))
    same_grid(frequency, chain, "noise_chain")
    figures["noise_chain_mv"] = math.sqrt(plain_variance(frequency, power_sum(chain)[1])) * 1e3

    # kT/C
    figures["ktc_clamp_mv"] = ktc(temperature_c, c_clamp) * 1e3
    figures["ktc_sample_mv"] = ktc(temperature_c, c_sample) * 1e3
    figures["c_clamp_pf"] = c_clamp * 1e12
    figures["c_sample_pf"] = c_sample * 1e12
    figures["cint_pf"] = cint * 1e12

    # readout at each code; the row takes the worst
    fixed = ["noise_ota_mv", "noise_chain_mv", "ktc_clamp_mv", "ktc_sample_mv"]
    readouts = {}
    for code in CODES:
        front = fronts[code][0]
        front["readout_mv"] = math.sqrt(front["noise_current_mv"] ** 2 + sum(figures[name] ** 2 for name in fixed))
        readouts[code] = front["readout_mv"]
        for name, value in front.items():
            figures[f"{name}_code{code}"] = value
    worst = max(CODES, key=lambda code: readouts[code])
    figures["readout_mv"] = readouts[worst]
    figures["worst_code"] = float(worst)
    figures["res_4ktr_ratio"] = farthest_from_one([fronts[code][0]["res_4ktr_ratio"] for code in CODES])
    figures["transfer_check"] = farthest_from_one([fronts[code][0]["transfer_check"] for code in CODES])

    # anchored nodes against their intended levels
    errors = [abs(fronts[code][0]["anchor_int_mv"]) for code in CODES]
    for session, names in ANCHORS.items():
        values = integrator_op if session == "integrator" else capacitance_op
        for name in names:
            figures[name] = values[name]
            errors.append(abs(values[name]))
    figures["anchor_error_mv"] = max(errors)

    # DR1: MN1's share at 1 kHz, at the mid code, against its gate noise through the source resistance
    _, _, mn1_power, mid_op = fronts[MID_CODE]
    mn1_op = read_values(os.path.join(folder, "mn1", "op.txt"))
    gate = read_table(os.path.join(folder, "mn1", "noise_gate.txt"))
    same_grid(frequency, gate, "noise_gate")
    mn1_current = at_frequency(frequency, mn1_power, 1e3)
    s_vg = at_frequency(frequency, check_density(gate["inoise_spectrum"], "inoise_spectrum") ** 2, 1e3)
    gm = mn1_op["mn1_gm_us"] * 1e-6
    gmb = mn1_op["mn1_gmb_us"] * 1e-6
    if not (gm > 0 and math.isfinite(gmb)):
        raise BenchError(f"MN1 gm {gm} or gmb {gmb} unusable")
    r_source = mid_op["rsource_kohm"] * 1e3
    figures["mn1_gm_us"] = gm * 1e6
    figures["mn1_gmb_us"] = gmb * 1e6
    figures["mn1_svg_nv"] = math.sqrt(s_vg) * 1e9
    figures["mn1_share_ratio"] = mn1_current / (s_vg / (r_source + 1 / gm) ** 2)
    figures["mn1_share_ratio_body"] = mn1_current / (s_vg / (r_source * (1 + gmb / gm) + 1 / gm) ** 2)
    return figures


def check_finite(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or temperature is None:
        print("noise.py: SIGNOFF_DIR and SIGNOFF_TEMP are needed", file=sys.stderr)
        return 2
    try:
        figures = evaluate(folder, float(temperature))
        check_finite(figures)
    except (BenchError, KeyError, ValueError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
