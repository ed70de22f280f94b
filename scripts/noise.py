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

# Front-end device groups, by top instance and then by the path inside the skim cell
TOP_GROUPS = {"xinj": "mn1", "xblind": "replica", "rblind_noise": "replica", "xbias": "place"}
SKIM_GROUPS = [
    ("replica", r"^(xmrs\d+|xmri\d+|xmpr\d+|xrr\d+|xma\d[ab]?|xcc\d+)\."),
    ("skim_out", r"^(xro|xmo)\."),
    ("dac", r"^(xrt|xmt[ab]|xmnr\d+[a-e]|xmb\d+u\d+[a-e]|xmbx[a-e]|xms\d+|xmk\d+|xmkx|xmsp|xmcp|xmsn|xmcn"
            r"|xmmd\d+[a-h]|xmmo[a-h]|xmsd[a-h]|xmsc[a-h]|xmnd\d+[a-h]|xmno[a-h])\."),
]
CURRENT_GROUPS = ["mn1", "replica", "skim_out", "dac", "place", "skim_other", "switches", "other"]

# Fully-on switches by group. The deck drives a test current across each group, whose switches
# lie between the same two nodes, and lists each switch's gds in SWITCH_GDS. At the deck's code 64
# the trim DAC is idle: its source-side enable (xmsp), the sink mirror's hold-off (xmcn) and the
# sink-side steering switches (xmk0 to xmk5 and the extra unit's xmkx) are on and carry no current,
# each between its own two nodes.
SWITCH_GROUPS = [
    ("pixel", r"^xinj\.xms\d+\."),
    ("replica", r"^xskim\.xmrs\d+\."),
    ("dac_source", r"^xskim\.xmsp\."),
    ("dac_hold", r"^xskim\.xmcn\."),
] + [(f"dac_sink{bit}", rf"^xskim\.xmk{bit}\.") for bit in ("0", "1", "2", "3", "4", "5", "x")]
SWITCH_GDS = "switch_gds.txt"
CHANNEL = "#channel"  # key suffix of a switch's channel noise counted as 4kT gds
TOTAL_TOLERANCE = 1e-3  # the devices must account for the total within this share
OTA_TOPS = ("xctia", "xbias_c")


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


def switch_group(path):
    for group, pattern in SWITCH_GROUPS:
        if re.match(pattern, path):
            return group
    return None


def read_switch_gds(folder):
    """Lines 'path gds' from the deck's operating point, gds in S."""
    path = os.path.join(folder, SWITCH_GDS)
    if not os.path.isfile(path):
        raise BenchError(f"missing file {path}")
    conductances = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                value = float(fields[1]) if len(fields) == 2 else math.nan
            except ValueError:
                value = math.nan
            if not (math.isfinite(value) and value > 0):
                raise BenchError(f"{path}: garbled line {line.strip()!r}")
            conductances[fields[0]] = value
    return conductances


class Switches:
    """The deck's record of its fully-on switches: gds by device and the transimpedance of each group."""

    def __init__(self, folder, frequency, temperature_c):
        self.folder = folder
        self.frequency = frequency
        self.four_kt = 4 * BOLTZMANN * (temperature_c + 273.15)
        self.conductances = None
        self.transfers = {}

    def gds(self, path):
        if self.conductances is None:
            self.conductances = read_switch_gds(self.folder)
        if path not in self.conductances:
            raise BenchError(f"fully-on switch {path} has no gds in {SWITCH_GDS}")
        return self.conductances[path]

    def transfer(self, group):
        if group not in self.transfers:
            table = read_table(os.path.join(self.folder, f"switch_{group}.txt"))
            if table["frequency"].shape != self.frequency.shape or not np.allclose(table["frequency"], self.frequency):
                raise BenchError(f"switch_{group}: frequency grid differs from the noise run")
            self.transfers[group] = check_density(table["z_switch"], f"switch_{group}")
        return self.transfers[group]

    def channel_power(self, path):
        """Output power density of the switch's channel noise, 4kT gds through its group's transimpedance."""
        group = switch_group(path)
        if group is None:
            raise BenchError(f"{path}: negative channel noise on a device that is no listed switch")
        return self.four_kt * self.gds(path) * self.transfer(group) ** 2


def power_sum(columns, switches=None):
    """Squared output densities by device, with each fully-on switch's channel noise taken as 4kT gds.

    A fully-on nfet_g5v0d10v5 reports its channel noise as a negative power, which shows as NaN in its
    own column. Its other generators are kept and its channel is counted from switches. The devices must
    account for the reported total, which they exceed only by the negative channel terms.
    """
    total = check_density(columns["onoise_spectrum"], "onoise_spectrum") ** 2
    powers = {}
    negative = []
    for path, name in device_columns(columns).items():
        density = columns[name]
        if np.all(np.isfinite(density)):
            powers[path] = check_density(density, name) ** 2
            continue
        channel = columns.get(name + ".id")
        if channel is None or np.all(np.isfinite(channel)):
            raise BenchError(f"{name}: non-finite density not from its channel noise")
        parts = [other for other in columns if other.startswith(name + ".") and other != name + ".id"]
        powers[path] = sum(check_density(columns[part], part) ** 2 for part in parts)
        negative.append(path)
    finite = sum(powers.values()) if powers else np.zeros_like(total)
    if np.any(total > finite * (1 + TOTAL_TOLERANCE) + 1e-40):
        raise BenchError("the total holds noise that no listed device accounts for")
    if negative and switches is None:
        raise BenchError(f"{negative[0]}: negative channel noise where no switch is recorded")
    for path in negative:
        powers[path + CHANNEL] = switches.channel_power(path)
    return powers, sum(powers.values())


def split_path(path):
    """'xskim.xmo.msky130...' gives ('xskim', 'xmo.msky130...')."""
    top, _, inner = path.partition(".")
    return top, inner


def group_of(path):
    if path.endswith(CHANNEL):
        return "switches"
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

def evaluate(folder, temperature_c):
    op = read_values(os.path.join(folder, "op.txt"))
    ac = read_table(os.path.join(folder, "ac.txt"))
    front = read_table(os.path.join(folder, "noise_front.txt"))
    ota = read_table(os.path.join(folder, "noise_ota.txt"))
    chain = read_table(os.path.join(folder, "noise_chain.txt"))
    gate = read_table(os.path.join(folder, "noise_gate.txt"))
    resistor = read_table(os.path.join(folder, "noise_res.txt"))
    for name, table in (("noise_front", front), ("noise_ota", ota), ("noise_chain", chain), ("noise_gate", gate)):
        if table["frequency"].shape != ac["frequency"].shape or not np.allclose(table["frequency"], ac["frequency"]):
            raise BenchError(f"{name}: frequency grid differs from the .ac run")
    frequency = ac["frequency"]
    figures = {}

    cint = capacitance(ac, "c_int")
    c_clamp = capacitance(ac, "c_clamp")
    c_sample = capacitance(ac, "c_sample")
    z_squared = check_density(ac["z_int"], "z_int") ** 2
    if np.any(z_squared <= 0):
        raise BenchError("z_int: zero transimpedance")

    # current noise at int
    powers, corrected = power_sum(front, Switches(folder, frequency, temperature_c))
    current = corrected / z_squared
    figures["noise_current_mv"] = math.sqrt(current_variance(frequency, current, cint)) * 1e3
    groups = {name: np.zeros_like(frequency) for name in CURRENT_GROUPS}
    for path, power in powers.items():
        groups[group_of(path)] += power
    for name in CURRENT_GROUPS:
        figures[f"share_{name}_mv"] = math.sqrt(current_variance(frequency, groups[name] / z_squared, cint)) * 1e3
    mn1 = [name for path, name in device_columns(front).items()
           if split_path(path)[0] == "xinj" and split_path(path)[1].startswith("xmn1.")]
    if len(mn1) != 1:
        raise BenchError("MN1 not found among the front-end devices")
    mn1_flicker = check_density(front[mn1[0] + ".1overf"], mn1[0]) ** 2 / z_squared
    mn1_power = check_density(front[mn1[0]], mn1[0]) ** 2 / z_squared
    figures["share_mn1_flicker_mv"] = math.sqrt(current_variance(frequency, mn1_flicker, cint)) * 1e3
    figures["share_mn1_channel_mv"] = math.sqrt(current_variance(frequency, np.maximum(mn1_power - mn1_flicker, 0), cint)) * 1e3

    # OTA through the CDS difference
    ota_power = np.zeros_like(frequency)
    for path, name in device_columns(ota).items():
        if split_path(path)[0] in OTA_TOPS:
            ota_power += check_density(ota[name], name) ** 2
    figures["noise_ota_mv"] = math.sqrt(cds_variance(frequency, ota_power)) * 1e3

    # output chain, read once
    chain_corrected = power_sum(chain)[1]
    figures["noise_chain_mv"] = math.sqrt(plain_variance(frequency, chain_corrected)) * 1e3

    # kT/C
    figures["ktc_clamp_mv"] = ktc(temperature_c, c_clamp) * 1e3
    figures["ktc_sample_mv"] = ktc(temperature_c, c_sample) * 1e3
    figures["c_clamp_pf"] = c_clamp * 1e12
    figures["c_sample_pf"] = c_sample * 1e12
    figures["cint_pf"] = cint * 1e12

    terms = ["noise_current_mv", "noise_ota_mv", "noise_chain_mv", "ktc_clamp_mv", "ktc_sample_mv"]
    figures["readout_mv"] = math.sqrt(sum(figures[name] ** 2 for name in terms))

    # DR1: MN1's share at 1 kHz against its gate noise through the source resistance
    mn1_current = at_frequency(frequency, mn1_power, 1e3)
    s_vg = at_frequency(frequency, check_density(gate["inoise_spectrum"], "inoise_spectrum") ** 2, 1e3)
    gm = at_frequency(frequency, ac["gm_g"], 1e3)
    gmb = at_frequency(frequency, ac["gmb_g"], 1e3)
    if not (gm > 0 and math.isfinite(gmb)):
        raise BenchError(f"MN1 gm {gm} or gmb {gmb} unusable")
    r_source = op["rsource_kohm"] * 1e3
    figures["mn1_gm_us"] = gm * 1e6
    figures["mn1_gmb_us"] = gmb * 1e6
    figures["mn1_svg_nv"] = math.sqrt(s_vg) * 1e9
    figures["mn1_share_ratio"] = mn1_current / (s_vg / (r_source + 1 / gm) ** 2)
    figures["mn1_share_ratio_body"] = mn1_current / (s_vg / (r_source * (1 + gmb / gm) + 1 / gm) ** 2)

    # poly resistor against 4kT/R, at 10 kHz
    r_check = op["r_chk_kohm"] * 1e3
    s_resistor = at_frequency(frequency, check_density(resistor["inoise_spectrum"], "inoise_spectrum") ** 2, 1e4)
    figures["res_4ktr_ratio"] = s_resistor / (4 * BOLTZMANN * (temperature_c + 273.15) / r_check)

    # .noise's own input-referred density against S_v/|Z|^2 from the .ac run, both before the switch terms
    direct = current_variance(frequency, check_density(front["inoise_spectrum"], "inoise_spectrum") ** 2, cint)
    through_z = current_variance(frequency, front["onoise_spectrum"] ** 2 / z_squared, cint)
    figures["transfer_check"] = math.sqrt(direct / through_z)
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or temperature is None:
        print("noise.py: SIGNOFF_DIR and SIGNOFF_TEMP are needed", file=sys.stderr)
        return 2
    try:
        figures = evaluate(folder, float(temperature))
    except (BenchError, KeyError, ValueError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"noise.py: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
