import math
from pathlib import Path

import numpy as np
import pytest

from vouch_notch import ota_runs

CASES = Path(__file__).parent / "cases"
SLOT = ota_runs.SLOT
KELVIN = 300.15


def db(value):
    return 20 * math.log10(value)


def cubic_gain(vout, a0, c3):
    return 1 / (1 / a0 + 3 * c3 * vout ** 2)


# GAIN OVER THE SWING
# ota_runs_gain.txt: output staircase of 46 levels over +-0.67 V, one a slot from slot 3,
# input = offset + vout/A0 + c3 vout^3; A: A0 6000, +1.5 mV, c3 2e-4; B: A0 3000, -0.8 mV,
# c3 1e-4. The first point of every slot carries a 0.1 V kick outside the quiet window.
def read_gain_case(name="ota_runs_gain.txt"):
    time_axis, (out_a, in_a, out_b, in_b) = ota_runs.read_columns(CASES / name, 4)
    count = ota_runs.GAIN_STEPS + 1
    curves = {}
    for path, vout, vin in (("A", out_a, in_a), ("B", out_b, in_b)):
        curves[path] = (ota_runs.slot_means(time_axis, vout, ota_runs.GAIN_LEAD, count),
                        ota_runs.slot_means(time_axis, vin, ota_runs.GAIN_LEAD, count))
    return curves


@pytest.mark.parametrize("path, a0, offset_mv, c3", [("A", 6000, 1.5, 2e-4), ("B", 3000, -0.8, 1e-4)])
def test_gain_figures_known_curve(path, a0, offset_mv, c3):
    vout, vin = read_gain_case()[path]
    assert vout[0] == pytest.approx(-0.67) and vout[-1] == pytest.approx(0.67)
    figures = ota_runs.gain_figures(vout, vin)
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=1e-6)
    assert figures["gain_db_mid"] == pytest.approx(db(a0), abs=0.02)
    assert figures["gain_db_min"] == pytest.approx(db(cubic_gain(0.6, a0, c3)), abs=0.1)


def test_gain_min_is_the_lower_end_either_way():
    vout = np.linspace(-0.67, 0.67, 46)
    # gain falls harder at one end than the other
    for steep in (-1, 1):
        vin = vout / 5000 + np.where(steep * vout > 0, 4e-4, 1e-4) * vout ** 3
        figures = ota_runs.gain_figures(vout, vin)
        assert figures["gain_db_min"] == pytest.approx(db(cubic_gain(0.6, 5000, 4e-4)), abs=0.1)
        assert figures["gain_db_min"] < db(cubic_gain(0.6, 5000, 1e-4)) - 3


def test_gain_factor_two():
    vout = np.linspace(-0.67, 0.67, 46)
    single = ota_runs.gain_figures(vout, vout / 4000)
    double = ota_runs.gain_figures(vout, vout / 8000)
    assert double["gain_db_mid"] - single["gain_db_mid"] == pytest.approx(db(2), abs=1e-6)


def test_gain_short_swing_fails():
    vout = np.linspace(-0.67, 0.58, 46)
    with pytest.raises(ValueError, match="walked only"):
        ota_runs.gain_figures(vout, vout / 5000)
    with pytest.raises(ValueError, match="walked only"):
        ota_runs.check_curve(-vout[::-1], -vout[::-1] / 5000)


def test_gain_not_monotonic_fails():
    vout = np.linspace(-0.67, 0.67, 46)
    vin = vout / 5000
    with pytest.raises(ValueError, match="monotonic"):
        ota_runs.check_curve(vout, -vin)
    back = vout.copy()
    back[20] = back[22]
    with pytest.raises(ValueError, match="monotonic"):
        ota_runs.check_curve(back, vin)


def test_gain_input_wander_passes():
    # 80 dB asks 3 uV of the input for a 30 mV step; a 20 uV wander is not a fold
    vout = np.linspace(-0.67, 0.67, 46)
    vin = vout / 10000 + 20e-6 * np.sin(np.arange(46))
    ota_runs.check_curve(vout, vin)


def test_gain_non_finite_fails():
    vout = np.linspace(-0.67, 0.67, 46)
    vin = vout / 5000
    vin[5] = np.nan
    with pytest.raises(ValueError):
        ota_runs.check_curve(vout, vin)


@pytest.mark.parametrize("name", ["ota_runs_gain_garbled.txt", "ota_runs_missing.txt"])
def test_gain_bad_file_fails(name):
    with pytest.raises(ValueError):
        read_gain_case(name)


def test_slot_means_too_few_points_fails():
    time_axis = np.array([0, 10e-9, 70e-9, 130e-9])
    with pytest.raises(ValueError, match="quiet window"):
        ota_runs.slot_means(time_axis, np.zeros(4), 0, 1)


# SETTLING
# ota_runs_pair.txt: A steps from -0.25 V to +0.15 V 3 ns into the step slot with a 12 ns
# time constant; B steps from -0.30 V to -0.18 V, overshooting by 0.024 V at the start, and
# made an active step of +0.05 V in the slot before
REST = math.exp(-(SLOT + ota_runs.SAMPLE - 3e-9) / 12e-9)


def test_settling_known_answer():
    time_axis, (out_a, out_b) = ota_runs.read_columns(CASES / "ota_runs_pair.txt", 2)
    figures = ota_runs.settling_figures(time_axis, out_a, out_b)
    assert figures["active"] == pytest.approx(REST, rel=1e-3)
    assert figures["correction"] == pytest.approx(-0.2 * REST, rel=1e-3)
    assert figures["tau_ns"] == pytest.approx(12, rel=1e-3)
    assert figures["step_active_v"] == pytest.approx(0.4, rel=1e-6)
    assert figures["step_correction_v"] == pytest.approx(0.12, rel=1e-6)


def test_settling_tail_that_crosses_has_no_time_constant():
    time_axis, (out_a, out_b) = ota_runs.read_columns(CASES / "ota_runs_pair.txt", 2)
    step_end = (ota_runs.STEP_SLOT + 1) * SLOT + ota_runs.SAMPLE
    # a small ring on A's tail, near the slot end only, where the fit looks
    ring = 1e-3 * np.sin(2 * np.pi * (time_axis - step_end) / 15e-9) * (np.abs(time_axis - step_end) < 30e-9)
    figures = ota_runs.settling_figures(time_axis, out_a + ring, out_b)
    assert "tau_ns" not in figures and figures["tail_crosses"] == 1
    assert figures["active"] == pytest.approx(REST, rel=1e-3)


def test_settling_negative_step():
    time_axis, (out_a, out_b) = ota_runs.read_columns(CASES / "ota_runs_pair.txt", 2)
    figures = ota_runs.settling_figures(time_axis, -out_a, -out_b)
    assert figures["active"] == pytest.approx(REST, rel=1e-3)
    assert figures["correction"] == pytest.approx(-0.2 * REST, rel=1e-3)
    assert figures["step_active_v"] == pytest.approx(-0.4, rel=1e-6)


def test_settling_drifting_hold_fails():
    time_axis, (out_a, out_b) = ota_runs.read_columns(CASES / "ota_runs_pair.txt", 2)
    ramp = np.clip(time_axis - 700e-9, 0, None) * 1e2    # 10 uV over the last 100 ns
    with pytest.raises(ValueError, match="drifts"):
        ota_runs.settling_figures(time_axis, out_a + ramp, out_b)


def test_settling_truncated_file_fails():
    with pytest.raises(ValueError):
        ota_runs.read_columns(CASES / "ota_runs_pair_truncated.txt", 2)


def test_left_fraction_needs_a_step():
    assert ota_runs.left_fraction(0.0, 0.39, 0.4) == pytest.approx(0.025)
    assert ota_runs.left_fraction(0.4, 0.01, 0.0) == pytest.approx(0.025)
    with pytest.raises(ValueError):
        ota_runs.left_fraction(0.1, 0.1, 0.1001)
    with pytest.raises(ValueError):
        ota_runs.left_fraction(0.0, math.nan, 0.4)


def test_time_constant_fails_on_sign_change_or_growth():
    time_axis = np.linspace(0, 100e-9, 101)
    assert ota_runs.time_constant(time_axis, 1e-3 * np.exp(-time_axis / 20e-9), 0, 100e-9) == pytest.approx(20e-9)
    with pytest.raises(ValueError, match="sign"):
        ota_runs.time_constant(time_axis, 1e-3 * np.cos(time_axis / 10e-9), 0, 100e-9)
    with pytest.raises(ValueError, match="decay"):
        ota_runs.time_constant(time_axis, 1e-5 * np.exp(time_axis / 50e-9), 0, 100e-9)


# SUPPLY COUPLING
def test_slot_steps_known_answer():
    time_axis, (out_a, out_b) = ota_runs.read_columns(CASES / "ota_runs_pair.txt", 2)
    steps = ota_runs.slot_steps(time_axis, out_a, out_b)
    assert steps["A"]["active"] == pytest.approx(0.4 * (1 - REST), abs=1e-9)
    assert steps["A"]["correction"] == pytest.approx(0.0, abs=1e-12)
    assert steps["A"]["other"] == pytest.approx(-0.18 + 0.024 * REST, abs=1e-9)
    assert steps["B"]["active"] == pytest.approx(0.05, abs=1e-9)
    assert steps["B"]["correction"] == pytest.approx(0.12 + 0.024 * REST, abs=1e-9)
    assert steps["B"]["other"] == pytest.approx(-0.25, abs=1e-9)


def make_steps(active_a, correction_a, other_a, active_b, correction_b, other_b):
    return {"A": {"active": active_a, "correction": correction_a, "other": other_a},
            "B": {"active": active_b, "correction": correction_b, "other": other_b}}


def test_sensitivities_take_out_the_other_output():
    beta = ota_runs.BETA
    shift = 0.005
    # each OTA's own step moves by +-own V/V times the shift; the other output moves by
    # +-100 uV, which an active step carries with -beta (A) and +beta (B)
    own_a, own_b, correction_a, correction_b = 3e-4, -7e-4, 2e-4, -5e-5
    raised = make_steps(0.4 + own_a * shift - beta * 1e-4, correction_a * shift, -0.18 + 1e-4,
                        0.05 + own_b * shift + beta * -1e-4, 0.12 + correction_b * shift, -0.25 - 1e-4)
    lowered = make_steps(0.4 - own_a * shift + beta * 1e-4, -correction_a * shift, -0.18 - 1e-4,
                         0.05 - own_b * shift - beta * -1e-4, 0.12 - correction_b * shift, -0.25 + 1e-4)
    figures = ota_runs.sensitivities(raised, lowered, shift)
    assert figures["A"]["active"] == pytest.approx(own_a, rel=1e-6)
    assert figures["B"]["active"] == pytest.approx(own_b, rel=1e-6)
    assert figures["A"]["correction"] == pytest.approx(correction_a, rel=1e-6)
    assert figures["B"]["correction"] == pytest.approx(correction_b, rel=1e-6)
    swapped = ota_runs.sensitivities(lowered, raised, shift)
    assert swapped["A"]["active"] == pytest.approx(-own_a, rel=1e-6)


def test_sensitivities_bad_input_fails():
    steps = make_steps(0.4, 0.1, 0.0, 0.05, 0.12, 0.0)
    with pytest.raises(ValueError):
        ota_runs.sensitivities(steps, steps, 0)
    broken = make_steps(math.nan, 0.1, 0.0, 0.05, 0.12, 0.0)
    with pytest.raises(ValueError):
        ota_runs.sensitivities(broken, steps, 0.005)
    with pytest.raises(KeyError):
        ota_runs.sensitivities({"A": steps["A"]}, steps, 0.005)


def test_worst_magnitude_either_order():
    assert ota_runs.worst_magnitude(2e-4, -7e-4) == pytest.approx(7e-4)
    assert ota_runs.worst_magnitude(-7e-4, 2e-4) == pytest.approx(7e-4)
    assert ota_runs.worst_magnitude(3e-4, 1e-4) == pytest.approx(3e-4)


# NOISE
# ota_runs_noise.txt: 10 nV/rtHz at the input, with flicker below 1 MHz; the loop has a noise
# gain of 3 and one pole at 20 MHz, so the noise bandwidth is pi/2 x 20 MHz
def test_sampled_noise_known_answer():
    frequency, (onoise, inoise) = ota_runs.read_columns(CASES / "ota_runs_noise.txt", 2)
    rms, bandwidth = ota_runs.sampled_noise(frequency, onoise, inoise)
    assert bandwidth == pytest.approx(math.pi / 2 * 20e6, rel=0.01)
    assert rms == pytest.approx(10e-9 * math.sqrt(math.pi / 2 * 20e6), rel=0.01)
    doubled, _ = ota_runs.sampled_noise(frequency, 2 * onoise, 2 * inoise)
    assert doubled == pytest.approx(2 * rms, rel=1e-9)


def test_sampled_noise_not_rolled_off_fails():
    frequency, (onoise, inoise) = ota_runs.read_columns(CASES / "ota_runs_noise.txt", 2)
    with pytest.raises(ValueError, match="rolled off"):
        ota_runs.sampled_noise(frequency, inoise * 3, inoise)


def test_sampled_noise_silent_or_short_fails():
    frequency, (onoise, inoise) = ota_runs.read_columns(CASES / "ota_runs_noise.txt", 2)
    with pytest.raises(ValueError, match="no noise"):
        ota_runs.sampled_noise(frequency, onoise * 0, inoise)
    with pytest.raises(ValueError, match="span"):
        ota_runs.sampled_noise(frequency[40:], onoise[40:], inoise[40:])
    with pytest.raises(ValueError):
        ota_runs.sampled_noise(frequency, onoise[:-1], inoise)


def test_noise_nan_file_fails():
    with pytest.raises(ValueError):
        ota_runs.read_columns(CASES / "ota_runs_noise_nan.txt", 2)


def test_thermal_ratio():
    four_kt = 4 * ota_runs.BOLTZMANN * KELVIN
    resistance = 25e3
    assert ota_runs.thermal_ratio(math.sqrt(four_kt * resistance), math.sqrt(four_kt / resistance), KELVIN) == pytest.approx(1.0)
    # a diode-connected device with gamma 2/3 at gm = 0.1 mS
    gm = 1e-4
    assert ota_runs.thermal_ratio(math.sqrt(four_kt * 2 / 3 * gm) / gm, math.sqrt(four_kt * 2 / 3 * gm), KELVIN) == pytest.approx(2 / 3)
    with pytest.raises(ValueError):
        ota_runs.thermal_ratio(math.nan, 1.0, KELVIN)


def test_corner_temperature():
    assert ota_runs.corner_temperature(CASES / "ota_runs_header.spice") == pytest.approx(358.15)
    with pytest.raises(ValueError, match="temp"):
        ota_runs.corner_temperature(CASES / "ota_runs_header_no_temp.spice")
    with pytest.raises(FileNotFoundError):
        ota_runs.corner_temperature(CASES / "ota_runs_missing.spice")


# NGSPICE LOGS
def test_log_problems():
    assert ota_runs.log_problems((CASES / "ota_runs_clean.log").read_text()) == []
    problems = ota_runs.log_problems((CASES / "ota_runs_failed.log").read_text())
    assert len(problems) == 2
    assert "Timestep too small" in problems[0]
    assert problems[1].startswith("Error")


def test_pwl_corners_in_whole_picoseconds():
    text = ota_runs.pwl([(0, 0), (3.0000000001e-9, "{vddd}"), (125.2e-9, 0)])
    assert text == "pwl(0p 0\n+ 3000p {vddd}\n+ 125200p 0)"


def ota_netlists(folder):
    """A schematic OTA netlist with its two halves, and a flat extracted one."""
    schematic = folder / "schematic.spice"
    schematic.write_text(".subckt vn_ota VDDA\n.ends\n.subckt vn_ota_core VDDA\n.ends\n.subckt vn_ota_cmfb VDDA\n.ends\n")
    extracted = folder / "extracted.spice"
    extracted.write_text(".subckt vn_ota VDDA\nX1 xcore_pb xcmfb_t1p VDDA\n.ends\n")
    return schematic, extracted


def test_ota_probes_schematic_and_extracted_names(tmp_path):
    schematic, extracted = ota_netlists(tmp_path)
    names = ota_runs.ota_probes(schematic)
    assert names[("A", "pb")] == "xoa.xcore.pb"
    assert names[("B", "cmfb")] == "xob.cmfb"
    assert ota_runs.ota_probes(extracted)[("B", "shp")] == "xob.xcore_shp"
    assert len(names) == 2 * (len(ota_runs.CORE_NODES) + len(ota_runs.OTA_NODES))


def test_node_coupling_known_answer():
    time_axis = np.array([0.0, 1.0, 2.0])
    raised = (time_axis, {"n": np.array([0.0, 1.0, 2.0])})
    lowered = (time_axis, {"n": np.array([0.0, 0.9, 1.8])})
    assert ota_runs.node_coupling(raised, lowered, 0.005, 1.5)["n"] == pytest.approx(0.15 / 0.01)
    with pytest.raises(ValueError):
        ota_runs.node_coupling(raised, lowered, 0.005, 3.0)


def test_node_lines_in_millivolts_a_volt():
    lines = ota_runs.node_lines({"A": {"pb": 0.9876}, "B": {"pb": -0.0012}})
    assert lines == ["vdda_node_pb_a_mv_v = 987.6", "vdda_node_pb_b_mv_v = -1.2"]


def test_refresh_levels_name_every_plate_of_both_otas(tmp_path):
    schematic, extracted = ota_netlists(tmp_path)
    line = ota_runs.refresh_levels(schematic)
    assert line.startswith(".ic ")
    assert "v(xoa.xcmfb.t1p)=0.55" in line and "v(xob.xcmfb.b2n)=0.25" in line
    assert len(line.split()) == 1 + 2 * 8
    assert "v(xob.xcmfb_t2n)=0.55" in ota_runs.refresh_levels(extracted)
