import math
from pathlib import Path

import numpy as np
import pytest

from vouch_notch import ota_loop

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


# DOUBLE INJECTION
def probe_runs(forward, source_impedance, load_impedance):
    """What the probe reads in a unilateral loop: a driver of open-circuit voltage -forward * v(d)
    and impedance source_impedance drives node u; the probe source runs from u (+) to d, the load
    load_impedance hangs on d, and the injected current enters u. Returns v1, i1 (voltage run) and
    v2, i2 (current run), v at u and i through the probe source from u to d."""
    total = source_impedance + load_impedance * (1 + forward)
    i1 = -1 / total
    v1 = 1 + load_impedance * i1
    v2 = load_impedance * source_impedance / total
    i2 = source_impedance / total
    return v1, i1, v2, i2


def two_pole(s, a0, p1, p2):
    return a0 / ((1 + s / p1) * (1 + s / p2))


def exact_margin(a0, p1, p2):
    """Unity-gain frequency (Hz) and phase margin of a0 / ((1 + s/p1)(1 + s/p2)), by bisection."""
    low, high = 1.0, 1e13
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(2j * math.pi * middle, a0, p1, p2)) > 1:
            low = middle
        else:
            high = middle
    omega = 2 * math.pi * low
    return low, 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / p2))


def grid(per_decade=20, start=1e4, stop=3e9):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(int(decades * per_decade) + 1) / per_decade)


def test_tian_recovers_the_loaded_loop_gain():
    frequency = grid()
    s = 2j * np.pi * frequency
    forward = two_pole(s, 3000, 2 * np.pi * 30e3, 2 * np.pi * 150e6)
    source = 1 / (s * 2e-12) + 500           # X network: capacitive with some resistance
    load = 1 / (s * 0.3e-12) + 50            # the OTA's input
    gain = ota_loop.tian(*probe_runs(forward, source, load))
    assert np.allclose(gain, forward * load / (source + load), rtol=1e-9)


def test_tian_is_the_formula_of_the_ac_bench():
    # benches/ota_ac.sp: tdm = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    v1, i1, v2, i2 = 0.3 + 0.1j, -2e-3 + 1e-4j, 0.2 - 0.05j, 0.7 + 0.2j
    expected = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    assert ota_loop.tian(v1, i1, v2, i2) == pytest.approx(expected)


# PHASE MARGIN
@pytest.mark.parametrize("a0, p1, p2", [(1000, 2 * math.pi * 10e3, 2 * math.pi * 17e6),
                                         (3000, 2 * math.pi * 30e3, 2 * math.pi * 150e6),
                                         (100, 2 * math.pi * 1e5, 2 * math.pi * 5e6)])
def test_phase_margin_of_a_two_pole_loop(a0, p1, p2):
    unity, margin = exact_margin(a0, p1, p2)
    frequency = grid()
    found_unity, found_margin, crossings = ota_loop.phase_margin(frequency, two_pole(2j * np.pi * frequency, a0, p1, p2))
    assert crossings == 1
    assert found_unity == pytest.approx(unity, rel=2e-3)
    assert found_margin == pytest.approx(margin, abs=0.1)


def test_phase_margin_known_value():
    # poles chosen for exactly 60 degrees at 50 MHz: atan(wc/p1) + atan(wc/p2) = 120 degrees,
    # and a0 = |(1 + j wc/p1)(1 + j wc/p2)|
    crossing = 2 * math.pi * 50e6
    p1 = 2 * math.pi * 10e3
    p2 = crossing / math.tan(math.radians(120) - math.atan(crossing / p1))
    a0 = math.hypot(1, crossing / p1) * math.hypot(1, crossing / p2)
    frequency = grid()
    unity, margin, crossings = ota_loop.phase_margin(frequency, two_pole(2j * np.pi * frequency, a0, p1, p2))
    assert unity == pytest.approx(50e6, rel=1e-3)
    assert margin == pytest.approx(60, abs=0.05)
    assert crossings == 1


def test_phase_margin_unwraps_past_minus_180():
    # three poles: the phase passes -180 degrees before |T| falls through 0 dB
    frequency = grid()
    s = 2j * np.pi * frequency
    gain = 1e4 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 3e6)))
    _, margin, _ = ota_loop.phase_margin(frequency, gain)
    omega = 2 * np.pi * frequency
    phase = -np.degrees(np.arctan(omega / (2 * np.pi * 1e4)) + np.arctan(omega / (2 * np.pi * 1e6)) + np.arctan(omega / (2 * np.pi * 3e6)))
    crossing = np.flatnonzero(np.abs(gain) < 1)[0]
    assert margin < 0
    assert margin == pytest.approx(180 + phase[crossing], abs=5)


def test_phase_margin_fails_without_a_crossing():
    frequency = grid()
    with pytest.raises(ValueError, match="does not fall through 0 dB"):
        ota_loop.phase_margin(frequency, two_pole(2j * np.pi * frequency, 1e8, 2 * np.pi * 1e9, 2 * np.pi * 1e10))
    with pytest.raises(ValueError, match="does not fall through 0 dB"):
        ota_loop.phase_margin(frequency, two_pole(2j * np.pi * frequency, 0.5, 2 * np.pi * 1e6, 2 * np.pi * 1e8))


def test_phase_margin_fails_on_an_inverted_loop():
    frequency = grid()
    with pytest.raises(ValueError, match="inverted"):
        ota_loop.phase_margin(frequency, -two_pole(2j * np.pi * frequency, 1000, 2 * np.pi * 1e4, 2 * np.pi * 1e8))


def test_phase_margin_needs_rising_frequencies():
    with pytest.raises(ValueError, match="do not rise"):
        ota_loop.phase_margin([1e6, 1e5], [10, 0.1])


# RAW FILES
def test_read_raw_real():
    raw = ota_loop.read_raw(CASES / "ota_loop_hold_raw.txt")
    assert raw["time"][1] == pytest.approx([3.0e-6, 3.035e-6])
    assert raw["i(vclk)"][0] == "current"
    voltages = ota_loop.node_voltages(raw)
    assert voltages == {"clk": pytest.approx(1e-4), "xdut.xa.xp": pytest.approx(0.8605), "xdut.ph1": pytest.approx(1.31)}
    assert ota_loop.node_voltages(raw, 0)["xdut.xa.xp"] == pytest.approx(0.8607)


def test_read_raw_complex():
    raw = ota_loop.read_raw(CASES / "ota_loop_ac_raw.txt")
    assert raw["frequency"][1].real == pytest.approx([1e4, 1.122018454301963e4])
    assert raw["v(xdut.xa.xp)"][1] == pytest.approx([0.5 - 0.25j, 0.4 - 0.3j])
    vectors = ota_loop.raw_vectors(CASES / "ota_loop_ac_raw.txt", ["v(xdut.xa.xp)", "i(vxap)"])
    assert vectors["i(vxap)"][1][1] == pytest.approx(-2e-6 + 4e-6j)
    with pytest.raises(ValueError, match="no vector"):
        ota_loop.raw_vectors(CASES / "ota_loop_ac_raw.txt", ["v(xdut.xb.xp)"])


def test_read_raw_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(ValueError, match="truncated"):
        ota_loop.read_raw(CASES / "ota_loop_truncated_raw.txt")
    with pytest.raises(ValueError, match="no such file"):
        ota_loop.read_raw(tmp_path / "none.raw")
    text = (CASES / "ota_loop_hold_raw.txt").read_text().replace("8.605e-01", "nan")
    (tmp_path / "nan.raw").write_text(text)
    with pytest.raises(ValueError, match="non-finite"):
        ota_loop.read_raw(tmp_path / "nan.raw")
    (tmp_path / "word.raw").write_text((CASES / "ota_loop_hold_raw.txt").read_text().replace("8.605e-01", "volts"))
    with pytest.raises(ValueError, match="not a number"):
        ota_loop.read_raw(tmp_path / "word.raw")


# NETLIST EDITS
EXTRACTED = """* vn_ota, extracted
.subckt vn_ota VDDA VSS INP INN OUTP OUTN VCM IBIAS PHA PHC RST
X5 VSS cmfb xcore_snkn VSS sg13_lv_nmos ad=2.55p pd=15.68u as=1.425p ps=7.88u w=7.5u l=0.7u pre_layout=0
X6 xcmfb_b2n PHC cmfb VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X46 VSS cmfb xcore_snkp VSS sg13_lv_nmos ad=2.55p pd=15.68u as=1.425p ps=7.88u w=7.5u l=0.7u pre_layout=0
X60 OUTN cmfb cap_cmim l=5.77u w=5.77u
X61 xcore_n1 cmfb VSS VSS sg13_lv_nmos w=2u l=0.5u
Cw10 IBIAS cmfb 4.7373e-16
.ends
.subckt vn_comp VDDD VSS INP INN DP DN CK Q QB
X1 VSS cmfb out VSS sg13_lv_nmos w=7.5u l=0.7u
.ends
"""


def test_split_sink_gates_moves_only_the_sinks():
    text, moved = ota_loop.split_sink_gates(EXTRACTED)
    assert moved == 2
    lines = text.splitlines()
    assert lines[2].split()[2] == "cmfb_sink" and lines[4].split()[2] == "cmfb_sink"
    assert lines[3] == EXTRACTED.splitlines()[3]       # a refresh switch: drain on cmfb
    assert lines[5:8] == EXTRACTED.splitlines()[5:8]    # sense capacitor, another length, wiring
    assert lines[10].split()[2] == "cmfb"               # another cell's net of that name


def test_split_sink_gates_fails_without_sinks_or_with_the_net_taken():
    with pytest.raises(ValueError, match="no sg13_lv_nmos"):
        ota_loop.split_sink_gates(EXTRACTED.replace("l=0.7u", "l=0.5u"))
    with pytest.raises(ValueError, match="already exists"):
        ota_loop.split_sink_gates(EXTRACTED.replace("xcore_n1", "cmfb_sink"))
    with pytest.raises(ValueError, match="definitions of subckt vn_ota"):
        ota_loop.split_sink_gates(EXTRACTED.replace("vn_ota", "vn_otb"))


def test_split_instance_pins_on_the_path():
    text, renamed = ota_loop.split_instance_pins((ROOT / "spice" / "vn_path.spice").read_text(), "Xota", (3, 4), "_OTA")
    assert renamed == ["XN", "XP"]
    line = [line for line in text.splitlines() if line.startswith("Xota ")][0]
    assert line.split()[1:6] == ["VDDA", "VSS", "XN_OTA", "XP_OTA", "OUTP"]
    assert sum(" XP " in f" {line} " for line in text.splitlines()) >= 3  # the bank, the switches, the wire


def test_split_instance_pins_needs_one_line():
    with pytest.raises(ValueError, match="0 lines of instance Xota"):
        ota_loop.split_instance_pins("Xother a b c d vn_ota\n", "Xota", (3, 4), "_OTA")
    with pytest.raises(ValueError, match="continues"):
        ota_loop.split_instance_pins("Xota a b\n+ c d vn_ota\n", "Xota", (3, 4), "_OTA")


def test_top_with_path():
    top = (ROOT / "spice" / "vouch_notch.spice").read_text()
    text = ota_loop.top_with_path(top, "/run/vn_path_split.spice")
    assert '.include "/run/vn_path_split.spice"' in text and "vn_path.spice\n" not in text
    with pytest.raises(ValueError, match="exactly once"):
        ota_loop.top_with_path(top.replace(".include vn_path.spice", ""), "/run/x.spice")


# DECKS
def test_clock_stops_low_after_the_held_edge():
    corners = ota_loop.clock_corners(ota_loop.held_edge())
    times = [int(word[:-1]) for word in corners.replace("+", " ").split()[0::2] if word.endswith("p")]
    levels = corners.replace("+", " ").split()[1::2]
    assert len(times) == 4 * (ota_loop.held_edge() + 1)
    last_edge = round((ota_loop.CLOCK_DELAY + ota_loop.held_edge() * ota_loop.SLOT) * 1e12)
    assert times[-4] == last_edge and levels[-1] == "0"
    assert ota_loop.stop_time() > last_edge * 1e-12 + 200e-9
    with pytest.raises(ValueError, match="odd"):
        ota_loop.held_edge(15)


def test_hold_lines_and_pin_currents():
    voltages = {"xdut.xa.xp": 0.86, "xdut.outpa": 0.55}
    lines = ota_loop.hold_lines(voltages).splitlines()
    assert lines[:3] == ["VH0 hs0 0 dc 8.600000000000e-01", "RH0 hs0 hl0 1", "LH0 hl0 xdut.xa.xp 1e+06"]
    op = {"i(lh0)": ("current", np.array([2e-9])), "i(lh1)": ("current", np.array([-3e-8]))}
    assert ota_loop.pin_currents(op, voltages) == {"xdut.xa.xp": 2e-9, "xdut.outpa": -3e-8}
    with pytest.raises(ValueError, match="no current"):
        ota_loop.pin_currents({}, voltages)


def test_probes_join_every_break():
    lines = ota_loop.probe_lines().splitlines()
    assert "vxap xdut.xa.xp xdut.xa.xp_ota dc 0 ac 0" in lines
    assert "ixan 0 xdut.xa.xn dc 0 ac 0" in lines
    assert "vcmb xdut.xb.xota.cmfb xdut.xb.xota.cmfb_sink dc 0 ac 0" in lines
    assert len(lines) == 12
    runs = dict(ota_loop.ac_runs())
    assert runs["dm_v_a"] == {"vxap": 1, "vxan": -1} and runs["cm_i_b"] == {"icmb": 1}


# LOGS
def test_log_problems():
    clean = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert ota_loop.log_problems(clean) == []
    rescued = "Warning: singular matrix:  check node xdut.xa.xsw.aeb\n" + clean
    assert ota_loop.log_problems(rescued) == []
    assert ota_loop.log_problems("Warning: singular matrix:  check node x\nError: no convergence\n") == [
        "Warning: singular matrix:  check node x", "Error: no convergence"]
    assert ota_loop.log_problems("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert ota_loop.log_problems("Warning: Dynamic gmin stepping failed\n" + clean) == []


def test_split_nodes_take_the_held_voltage_of_their_node():
    whole = {"xdut.xa.xp": 0.86, "xdut.xa.xn": 0.87, "xdut.xa.xota.cmfb": 0.26,
             "xdut.xb.xp": 0.85, "xdut.xb.xn": 0.84, "xdut.xb.xota.cmfb": 0.27}
    held = ota_loop.with_split_nodes(whole)
    assert held["xdut.xa.xn_ota"] == 0.87 and held["xdut.xb.xota.cmfb_sink"] == 0.27
    assert len(held) == 12
    assert set(ota_loop.judged_nodes()) - set(ota_loop.judged_nodes(split=False)) == set(ota_loop.split_nodes())
    with pytest.raises(ValueError, match="already has"):
        ota_loop.with_split_nodes({**whole, "xdut.xa.xp_ota": 0.86})
