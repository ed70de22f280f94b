import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "noise.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import noise  # noqa: E402

BOLTZMANN = 1.380649e-23
TEMPERATURE = 27.0
KT = BOLTZMANN * (TEMPERATURE + 273.15)
TINT = 58e-6
CINT = 3.75e-12
WINDOW = TINT / (2 * CINT ** 2)
FREQUENCY = np.logspace(0, 8, 161)
EULER = 0.5772156649015329
PROBE_OHM = 1e12
PIXEL_SWITCH = "xinj.xms0.msky130_fd_pr__nfet_g5v0d10v5"
DAC_SWITCH = "xskim.xmk5.msky130_fd_pr__nfet_g5v0d10v5"


def cosine_integral(x):
    """Ci(x) by its series, for small x."""
    total = EULER + math.log(x)
    term = 1.0
    for k in range(1, 30):
        term *= -x * x / ((2 * k - 1) * (2 * k))
        total += term / (2 * k)
    return total


# SYNTHETIC BENCH OUTPUT

def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:17s}" for name in names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" " + " ".join(f"{value: .9e}" for value in row) + "\n")


def read_table(path):
    """A table written by write_table, by column name."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    return {name: data[:, index] for index, name in enumerate(names)}


def write_values(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value:.9e}\n")


def flat(value):
    return np.full_like(FREQUENCY, value)


def add_resistor(table, column, density):
    table[column] = flat(1.0) * density
    table[column + "_1overf"] = 0 * FREQUENCY
    table[column + "_thermal"] = flat(1.0) * density


def add_mos(table, path, density):
    column = "onoise.m." + path
    table[column] = flat(1.0) * density
    table[column + ".1overf"] = 0 * FREQUENCY
    table[column + ".id"] = flat(1.0) * density


def finish(table, z, loss=0.0):
    """Totals of a noise table: the sum of its devices less a kit shortfall, and the input-referred density."""
    power = sum(values ** 2 for name, values in table.items()
                if name.startswith("onoise") and (name + ".id" in table or name + "_thermal" in table)
                and np.all(np.isfinite(values)))
    table["onoise_spectrum"] = np.sqrt(power * (1 - loss))
    table["inoise_spectrum"] = table["onoise_spectrum"] / z


def probe_density(z_ohm):
    return math.sqrt(4 * KT / PROBE_OHM) * z_ohm


def write_front(folder, place_ohm=200e3, z_ohm=1e9, rs_ohm=200e3, rs_z=1e9, rs_scale=1.0, probe_z=None,
                switch_gds=1e-6, switch_z=5e8, switch_path=PIXEL_SWITCH, switch_probe="rprobe_pixel", loss=0.05,
                anchor_int_mv=0.0):
    """One code's front end: a placement resistor, Rs and one fully-on switch at int, through |Z| = z_ohm.

    The current densities at int are 4kT/place_ohm, rs_scale 4kT/rs_ohm (rs_z/z_ohm)^2 and
    4kT switch_gds (switch_z/z_ohm)^2.
    """
    os.makedirs(folder, exist_ok=True)
    z = flat(z_ohm)
    table = {"frequency": FREQUENCY}
    add_resistor(table, "onoise_r.xbias.xr1.rbody", math.sqrt(4 * KT / place_ohm) * z_ohm)
    add_mos(table, "xinj.xmn1.msky130_fd_pr__nfet_g5v0d10v5", 0.0)
    rs_power = rs_scale * 4 * KT / rs_ohm * rs_z ** 2
    add_resistor(table, "onoise_r.xskim.xro.rbody", math.sqrt(0.99 * rs_power))
    add_resistor(table, "onoise_r.xskim.xro.rhead", math.sqrt(0.01 * rs_power))
    add_resistor(table, "onoise_rprobe_summing", probe_density(z_ohm if probe_z is None else probe_z))
    add_resistor(table, "onoise_rprobe_rs", probe_density(rs_z))
    add_resistor(table, "onoise_" + switch_probe, probe_density(switch_z))
    column = "onoise.m." + switch_path
    table[column] = flat(np.nan)
    table[column + ".id"] = flat(np.nan)
    table[column + ".1overf"] = 0 * FREQUENCY
    finish(table, z, loss)
    write_table(os.path.join(folder, "noise_front.txt"), table)
    with open(os.path.join(folder, "switches.txt"), "w") as handle:
        handle.write(f"{switch_path} {switch_gds:.6g} {switch_probe}\n")
    write_values(os.path.join(folder, "op.txt"), {
        "anchor_int_mv": anchor_int_mv, "col_v": 1.0, "pixel_current_ua": 10.0,
        "rbolo_kohm": 100.0, "rsource_kohm": 100.0, "rblind_kohm": 6.25, "rs_kohm": rs_ohm / 1e3,
        "dac_source_na": 0.0, "dac_sink_na": 0.0, "rprobe_ohm": PROBE_OHM})


def front_current(place_ohm=200e3, rs_ohm=200e3, rs_scale=1.0, switch_gds=1e-6, switch_z=5e8, z_ohm=1e9):
    return 4 * KT / place_ohm + rs_scale * 4 * KT / rs_ohm + 4 * KT * switch_gds * (switch_z / z_ohm) ** 2


def write_case(folder, fronts=None, c_clamp=4.0e-12, c_sample=1.0e-12, ota_density=0.0, chain_density=0.0,
               anchors=None):
    """A whole bench folder: the front end at every code, the integrator, the output chain and MN1 alone."""
    folder = str(folder)
    fronts = fronts or {}
    for code in noise.CODES:
        write_front(os.path.join(folder, f"front_{code}"), **fronts.get(code, {}))
    anchors = {"anchor_ctia_out_mv": 0.5, "anchor_b_mv": 0.0, "anchor_b_sample_mv": 0.0} | (anchors or {})

    integrator = os.path.join(folder, "integrator")
    os.makedirs(integrator, exist_ok=True)
    ota = {"frequency": FREQUENCY}
    add_mos(ota, "xctia.xm1.msky130_fd_pr__pfet_g5v0d10v5", ota_density)
    finish(ota, flat(1.0))
    write_table(os.path.join(integrator, "noise_ota.txt"), ota)
    write_values(os.path.join(integrator, "op.txt"), {
        "anchor_ctia_out_mv": anchors["anchor_ctia_out_mv"], "anchor_b_mv": anchors["anchor_b_mv"]})

    chain = os.path.join(folder, "chain")
    os.makedirs(chain, exist_ok=True)
    table = {"frequency": FREQUENCY}
    add_resistor(table, "onoise_r.xsf_o.xr1.rbody", chain_density)
    finish(table, flat(1.0))
    write_table(os.path.join(chain, "noise_chain.txt"), table)

    capacitance = os.path.join(folder, "capacitance")
    os.makedirs(capacitance, exist_ok=True)
    write_table(os.path.join(capacitance, "ac.txt"), {
        "frequency": FREQUENCY, "c_int": flat(CINT), "c_clamp": flat(c_clamp), "c_sample": flat(c_sample)})
    write_values(os.path.join(capacitance, "op.txt"), {"anchor_b_sample_mv": anchors["anchor_b_sample_mv"]})

    mn1 = os.path.join(folder, "mn1")
    os.makedirs(mn1, exist_ok=True)
    write_values(os.path.join(mn1, "op.txt"), {"mn1_gm_us": 200.0, "mn1_gmb_us": 50.0})
    write_table(os.path.join(mn1, "noise_gate.txt"), {
        "frequency": FREQUENCY, "inoise_spectrum": flat(10e-9), "onoise_spectrum": flat(2e-9)})


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=str(TEMPERATURE))
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def expect_failure(folder, words=""):
    code, figures, error = run(folder)
    assert code != 0 and not figures
    assert words in error
    return error


# WEIGHTING

def test_white_current_gives_half_window():
    density = np.full_like(FREQUENCY, 1e-26)
    assert noise.current_variance(FREQUENCY, density, CINT) == pytest.approx(1e-26 * WINDOW, rel=0.01)


def test_flicker_current_against_cosine_integral():
    corner = 1e-22  # A^2/Hz at 1 Hz
    density = corner / FREQUENCY
    u0 = 2 * math.pi * TINT * 1.0
    integral = (1 - math.cos(u0)) / u0 ** 2 + math.sin(u0) / u0 - cosine_integral(u0)
    expected = corner * (TINT / CINT) ** 2 * integral
    assert noise.current_variance(FREQUENCY, density, CINT) == pytest.approx(expected, rel=0.01)


def test_cds_difference_of_white_voltage():
    density = np.full_like(FREQUENCY, 1e-16)
    low, high = FREQUENCY[0], FREQUENCY[-1]
    expected = 1e-16 * (2 * (high - low) - (math.sin(2 * math.pi * high * TINT)
                                            - math.sin(2 * math.pi * low * TINT)) / (math.pi * TINT))
    assert noise.cds_variance(FREQUENCY, density) == pytest.approx(expected, rel=0.01)


def test_single_read_of_white_voltage():
    density = np.full_like(FREQUENCY, 1e-16)
    assert noise.plain_variance(FREQUENCY, density) == pytest.approx(1e-16 * (1e8 - 1), rel=0.01)


def test_ktc():
    assert noise.ktc(TEMPERATURE, 1e-12) == pytest.approx(math.sqrt(KT / 1e-12), rel=1e-9)
    assert noise.ktc(TEMPERATURE, 1e-12) == pytest.approx(64.4e-6, rel=0.01)


# FRONT END THROUGH THE SCRIPT

def test_front_end_terms_through_script(tmp_path):
    write_case(tmp_path)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    for front in noise.CODES:
        assert figures[f"noise_current_mv_code{front}"] == pytest.approx(
            math.sqrt(front_current() * WINDOW) * 1e3, rel=0.01)
        assert figures[f"share_place_mv_code{front}"] == pytest.approx(
            math.sqrt(4 * KT / 200e3 * WINDOW) * 1e3, rel=0.01)
        assert figures[f"share_skim_out_mv_code{front}"] == pytest.approx(
            math.sqrt(4 * KT / 200e3 * WINDOW) * 1e3, rel=0.01)
    assert figures["cint_pf"] == pytest.approx(3.75, rel=1e-5)


@pytest.mark.parametrize("scale", [1.0, 0.5, 2.0])
def test_rs_check_against_four_kt_over_r(tmp_path, scale):
    write_case(tmp_path, fronts={code: {"rs_scale": scale, "rs_ohm": 150e3, "rs_z": 7e8} for code in noise.CODES})
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["res_4ktr_ratio"] == pytest.approx(scale, rel=1e-4)
    assert figures["res_4ktr_ratio_code0"] == pytest.approx(scale, rel=1e-4)


@pytest.mark.parametrize("scales, expected", [((1.02, 0.95, 1.0), 0.95), ((0.98, 1.0, 1.06), 1.06)])
def test_rs_check_takes_the_code_farthest_from_one(tmp_path, scales, expected):
    write_case(tmp_path, fronts={code: {"rs_scale": scale} for code, scale in zip(noise.CODES, scales)})
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["res_4ktr_ratio"] == pytest.approx(expected, rel=1e-4)


def test_transfer_check_compares_the_probe_with_the_gain(tmp_path):
    write_case(tmp_path, fronts={64: {"probe_z": 2e9}})
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["transfer_check_code0"] == pytest.approx(1.0, rel=1e-4)
    assert figures["transfer_check_code64"] == pytest.approx(0.5, rel=1e-4)
    assert figures["transfer_check"] == pytest.approx(0.5, rel=1e-4)


# FULLY-ON SWITCHES

def test_switch_counts_four_kt_gds(tmp_path):
    write_case(tmp_path, fronts={0: {"switch_gds": 4e-3, "switch_z": 5e8}})
    code, figures, error = run(tmp_path)
    assert code == 0, error
    switch = 4 * KT * 4e-3 * (5e8 / 1e9) ** 2
    assert figures["share_switches_mv_code0"] == pytest.approx(math.sqrt(switch * WINDOW) * 1e3, rel=0.01)
    assert figures["noise_current_mv_code0"] == pytest.approx(
        math.sqrt(front_current(switch_gds=4e-3) * WINDOW) * 1e3, rel=0.01)
    assert figures["share_dac_mv_code0"] == 0


def test_dac_switch_counts_with_the_dac_per_code(tmp_path):
    dac = {"switch_path": DAC_SWITCH, "switch_probe": "rprobe_sink5", "switch_gds": 2e-3, "switch_z": 3e8}
    write_case(tmp_path, fronts={0: dac})
    code, figures, error = run(tmp_path)
    assert code == 0, error
    expected = math.sqrt(4 * KT * 2e-3 * 0.3 ** 2 * WINDOW) * 1e3
    assert figures["share_dac_mv_code0"] == pytest.approx(expected, rel=0.01)
    assert figures["share_switches_mv_code0"] == 0
    assert figures["share_dac_mv_code64"] == 0 and figures["share_dac_mv_code127"] == 0


def test_switch_term_does_not_depend_on_the_kit_shortfall(tmp_path):
    shares = []
    for loss in (0.05, 0.5):
        folder = tmp_path / str(loss)
        write_case(folder, fronts={64: {"loss": loss, "switch_gds": 1e-3}})
        code, figures, error = run(folder)
        assert code == 0, error
        shares.append(figures["share_switches_mv_code64"])
    assert shares[0] == pytest.approx(shares[1], rel=1e-6)


def test_declared_switch_without_probe_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "front_127" / "noise_front.txt"
    table = read_table(path)
    for suffix in ("", "_1overf", "_thermal"):
        del table["onoise_rprobe_pixel" + suffix]
    write_table(path, table)
    expect_failure(tmp_path, "rprobe_pixel")


def test_declared_switch_missing_from_the_run_fails(tmp_path):
    write_case(tmp_path)
    with open(tmp_path / "front_0" / "switches.txt", "a") as handle:
        handle.write("xskim.xmk0.msky130_fd_pr__nfet_g5v0d10v5 1e-5 rprobe_pixel\n")
    expect_failure(tmp_path, "xmk0")


def test_undeclared_negative_noise_fails(tmp_path):
    write_case(tmp_path)
    with open(tmp_path / "front_0" / "switches.txt", "w") as handle:
        handle.write("xskim.xmrs0.msky130_fd_pr__nfet_g5v0d10v5 1e-3 rprobe_pixel\n")
    expect_failure(tmp_path, "does not declare")


@pytest.mark.parametrize("text", ["", f"{PIXEL_SWITCH} nan rprobe_pixel\n", f"{PIXEL_SWITCH} 1e-3\n",
                                  f"{PIXEL_SWITCH} -1e-3 rprobe_pixel\n", f"{PIXEL_SWITCH} 1e-3 rpixel\n",
                                  f"{PIXEL_SWITCH} 1e-3 rprobe_pixel\n{PIXEL_SWITCH} 1e-3 rprobe_pixel\n"])
def test_garbled_switch_declaration_fails(tmp_path, text):
    write_case(tmp_path)
    with open(tmp_path / "front_64" / "switches.txt", "w") as handle:
        handle.write(text)
    expect_failure(tmp_path, "switches.txt")


def test_missing_switch_declaration_fails(tmp_path):
    write_case(tmp_path)
    os.remove(tmp_path / "front_64" / "switches.txt")
    expect_failure(tmp_path, "switches.txt")


def test_noise_no_device_accounts_for_fails(tmp_path):
    """A total above the devices' sum is noise that would be lost or counted twice: the run must stop."""
    write_case(tmp_path)
    path = tmp_path / "front_64" / "noise_front.txt"
    table = read_table(path)
    table["onoise_spectrum"] *= math.sqrt(1.1)
    write_table(path, table)
    expect_failure(tmp_path, "accounts")


def test_stray_noise_column_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "front_0" / "noise_front.txt"
    table = read_table(path)
    table["onoise_stray"] = 0 * FREQUENCY
    write_table(path, table)
    expect_failure(tmp_path, "no device")


# WORST CODE

@pytest.mark.parametrize("worst", noise.CODES)
def test_readout_takes_the_worst_code(tmp_path, worst):
    places = {code: (50e3 if code == worst else 100e3 + code * 1e3) for code in noise.CODES}
    write_case(tmp_path, fronts={code: {"place_ohm": places[code]} for code in noise.CODES},
               ota_density=20e-9, chain_density=10e-9)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    fixed = sum(figures[name] ** 2 for name in ("noise_ota_mv", "noise_chain_mv", "ktc_clamp_mv", "ktc_sample_mv"))
    for front in noise.CODES:
        current = math.sqrt(front_current(place_ohm=places[front]) * WINDOW) * 1e3
        assert figures[f"readout_mv_code{front}"] == pytest.approx(math.sqrt(current ** 2 + fixed), rel=0.01)
    assert figures["worst_code"] == worst
    assert figures["readout_mv"] == figures[f"readout_mv_code{worst}"]
    assert figures["readout_mv"] > max(figures[f"readout_mv_code{front}"] for front in noise.CODES if front != worst)


@pytest.mark.parametrize("missing", noise.CODES)
def test_missing_code_fails(tmp_path, missing):
    write_case(tmp_path)
    shutil.rmtree(tmp_path / f"front_{missing}")
    expect_failure(tmp_path, f"front_{missing}")


# OTHER TERMS

def test_ktc_terms_through_script(tmp_path):
    write_case(tmp_path, c_clamp=4.02e-12, c_sample=1.05e-12)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["ktc_clamp_mv"] == pytest.approx(math.sqrt(KT / 4.02e-12) * 1e3, rel=1e-5)
    assert figures["ktc_sample_mv"] == pytest.approx(math.sqrt(KT / 1.05e-12) * 1e3, rel=1e-5)
    assert figures["c_clamp_pf"] == pytest.approx(4.02, rel=1e-5)
    assert figures["c_sample_pf"] == pytest.approx(1.05, rel=1e-5)


def test_terms_add_as_rss(tmp_path):
    write_case(tmp_path, ota_density=20e-9, chain_density=10e-9)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    terms = ["noise_current_mv_code64", "noise_ota_mv", "noise_chain_mv", "ktc_clamp_mv", "ktc_sample_mv"]
    assert figures["readout_mv_code64"] == pytest.approx(math.sqrt(sum(figures[t] ** 2 for t in terms)), rel=1e-5)
    assert figures["noise_chain_mv"] == pytest.approx(10e-9 * math.sqrt(1e8) * 1e3, rel=0.01)
    assert figures["noise_ota_mv"] == pytest.approx(20e-9 * math.sqrt(2e8) * 1e3, rel=0.01)


def test_ota_term_counts_only_the_ota(tmp_path):
    write_case(tmp_path, ota_density=20e-9)
    path = tmp_path / "integrator" / "noise_ota.txt"
    table = read_table(path)
    add_mos(table, "xinj.xmn1.msky130_fd_pr__nfet_g5v0d10v5", 40e-9)
    finish(table, flat(1.0))
    write_table(path, table)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["noise_ota_mv"] == pytest.approx(20e-9 * math.sqrt(2e8) * 1e3, rel=0.01)


def test_mn1_share_ratio_counts_the_body_effect(tmp_path):
    # gm 200 uS, gmb 50 uS, 100 kOhm of source: S_vg/(R (1 + gmb/gm) + 1/gm)^2 with R (1 + gmb/gm) + 1/gm = 130 kOhm
    write_case(tmp_path)
    path = tmp_path / "front_64" / "noise_front.txt"
    table = read_table(path)
    add_mos(table, "xinj.xmn1.msky130_fd_pr__nfet_g5v0d10v5", 1e9 * 10e-9 / 130e3)
    finish(table, flat(1e9), loss=0.0)
    write_table(path, table)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["mn1_share_ratio_body"] == pytest.approx(1.0, rel=1e-6)
    assert figures["mn1_share_ratio"] == pytest.approx((105e3 / 130e3) ** 2, rel=1e-6)


# ANCHORS

@pytest.mark.parametrize("anchors, int_mv, expected", [
    ({"anchor_ctia_out_mv": -2.5, "anchor_b_sample_mv": 0.4}, 0.1, 2.5),
    ({"anchor_ctia_out_mv": 0.3, "anchor_b_sample_mv": 1.7}, -0.2, 1.7),
    ({"anchor_ctia_out_mv": 0.3, "anchor_b_mv": -0.1}, -4.0, 4.0),
])
def test_anchor_error_is_the_largest_magnitude(tmp_path, anchors, int_mv, expected):
    write_case(tmp_path, fronts={127: {"anchor_int_mv": int_mv}}, anchors=anchors)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["anchor_error_mv"] == pytest.approx(expected, rel=1e-9)
    assert figures["anchor_ctia_out_mv"] == pytest.approx(anchors["anchor_ctia_out_mv"], rel=1e-9)


@pytest.mark.parametrize("session", ["integrator", "capacitance"])
def test_missing_anchor_fails(tmp_path, session):
    write_case(tmp_path)
    write_values(tmp_path / session / "op.txt", {"other_v": 1.0})
    expect_failure(tmp_path, "anchor")


# BAD INPUT

@pytest.mark.parametrize("path", ["chain/noise_chain.txt", "integrator/noise_ota.txt", "mn1/noise_gate.txt",
                                  "mn1/op.txt", "front_0/noise_front.txt", "front_127/op.txt", "capacitance/ac.txt",
                                  "capacitance/op.txt", "integrator/op.txt"])
def test_missing_file_fails(tmp_path, path):
    write_case(tmp_path)
    os.remove(tmp_path / path)
    expect_failure(tmp_path, os.path.basename(path))


def test_garbled_file_fails(tmp_path):
    write_case(tmp_path)
    shutil.copy(os.path.join(CASES, "noise_garbled_ac.txt"), tmp_path / "capacitance" / "ac.txt")
    expect_failure(tmp_path)


def test_garbled_values_fail(tmp_path):
    write_case(tmp_path)
    with open(tmp_path / "front_0" / "op.txt", "a") as handle:
        handle.write("rs_kohm 200\n")
    expect_failure(tmp_path, "garbled")


def test_short_row_fails(tmp_path):
    write_case(tmp_path)
    with open(tmp_path / "front_64" / "noise_front.txt", "a") as handle:
        handle.write(" 1.0e+09 2.0e-10\n")
    expect_failure(tmp_path)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -1e-9])
def test_bad_total_density_fails(tmp_path, bad):
    write_case(tmp_path)
    path = tmp_path / "front_64" / "noise_front.txt"
    table = read_table(path)
    table["onoise_spectrum"][40] = bad
    write_table(path, table)
    expect_failure(tmp_path)


def test_nan_outside_channel_noise_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "front_64" / "noise_front.txt"
    table = read_table(path)
    table["onoise_r.xbias.xr1.rbody"][:] = np.nan
    write_table(path, table)
    expect_failure(tmp_path)


@pytest.mark.parametrize("low, high", [(20.0, 1e8), (1.0, 5e6)])
def test_short_grid_fails(tmp_path, low, high):
    global FREQUENCY
    saved = FREQUENCY
    FREQUENCY = np.logspace(math.log10(low), math.log10(high), 121)
    try:
        write_case(tmp_path)
    finally:
        FREQUENCY = saved
    expect_failure(tmp_path, "grid")


def test_grids_that_differ_fail(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "chain" / "noise_chain.txt"
    table = read_table(path)
    table["frequency"] = table["frequency"] * 1.01
    write_table(path, table)
    expect_failure(tmp_path, "noise_chain")


def test_negative_capacitance_fails(tmp_path):
    write_case(tmp_path, c_sample=-1e-12)
    expect_failure(tmp_path)
