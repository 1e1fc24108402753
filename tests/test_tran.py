import numpy as np
import pytest

from vouch_notch import tran

SLOT = tran.SLOT


# LOG
def test_a_stall_fails_the_run():
    log = "Reference value : 1.2e-06\ndoAnalyses: TRAN:  Timestep too small; time = 4.1e-06, timestep = 1e-21: trouble with node vdda\n"
    assert tran.stops(log)
    assert tran.stops("tran simulation(s) aborted\n")
    assert tran.stops("Error: no such vector v(douta)\n")
    assert not tran.stops("Transient iterations = 431000\nTotal CPU time (seconds) = 1043.2\n")


def test_iterations_per_clock_from_rusage():
    log = "Total iterations = 431002\nTransient iterations = 431000\nTransient iterations for the last time point = 3\n"
    assert tran.iterations_per_clock(log, 549) == pytest.approx(431000 / 549)


@pytest.mark.parametrize("log", ["", "Transient iterations = 10\nTransient iterations = 20\n", "Transient iterations = lots\n"])
def test_iterations_missing_or_doubled_fails(log):
    with pytest.raises(ValueError):
        tran.iterations_per_clock(log, 100)


# RECORD
def test_truncated_record_fails():
    stop = 70e-6
    tran.check_complete(np.array([0, stop]), stop)
    with pytest.raises(ValueError):
        tran.check_complete(np.array([0, 0.9 * stop]), stop)


# SLOTS
def record_with_ph2(first_rise, slots=12):
    time_axis = np.arange(0, slots * SLOT, 0.1e-9)
    edges = tran.CLOCK_DELAY + tran.CLOCK_CROSSING + SLOT * np.arange(slots)
    # PH2 high in odd slots from 5 ns after the edge, starting with the first rise
    phase2 = np.zeros_like(time_axis)
    for edge in edges[1:]:
        if edge + 5e-9 >= first_rise and round((edge - edges[0]) / SLOT) % 2 == round((first_rise - 5e-9 - edges[0]) / SLOT) % 2:
            phase2[(time_axis >= edge + 5e-9) & (time_axis < edge + SLOT - 2e-9)] = 1.2
    return time_axis, phase2, edges


def test_slot_zero_is_one_slot_before_the_edge_of_the_first_ph2():
    time_axis, phase2, edges = record_with_ph2(tran.CLOCK_DELAY + tran.CLOCK_CROSSING + 5 * SLOT + 5e-9)
    assert tran.first_slot(time_axis, phase2, 1.2) == pytest.approx(edges[4])


def test_ph2_one_slot_late_moves_slot_zero_one_slot():
    time_axis, phase2, edges = record_with_ph2(tran.CLOCK_DELAY + tran.CLOCK_CROSSING + 6 * SLOT + 5e-9)
    assert tran.first_slot(time_axis, phase2, 1.2) == pytest.approx(edges[5])


def test_slot_zero_away_from_the_logics_fails():
    time_axis, phase2, edges = record_with_ph2(tran.CLOCK_DELAY + tran.CLOCK_CROSSING + (tran.FIRST_EDGE + 2) * SLOT + 5e-9)
    with pytest.raises(ValueError):
        tran.shared_first_slot(time_axis, phase2, 1.2)
    time_axis, phase2, edges = record_with_ph2(tran.CLOCK_DELAY + tran.CLOCK_CROSSING + (tran.FIRST_EDGE + 1) * SLOT + 5e-9)
    assert tran.shared_first_slot(time_axis, phase2, 1.2) == pytest.approx(edges[tran.FIRST_EDGE])


def test_ph2_never_rising_fails():
    time_axis = np.arange(0, 10 * SLOT, 1e-9)
    with pytest.raises(RuntimeError):
        tran.first_slot(time_axis, np.zeros_like(time_axis), 1.2)


# POWER
def supplies(time_axis, amps_a, amps_d):
    ones = np.ones_like(time_axis)
    # ngspice: current into the source's + node, negative where the source delivers
    return ((1.2 * ones, -amps_a * ones), (1.2 * ones, -amps_d * ones))


def test_power_known_answer():
    time_axis = np.linspace(0, 10e-6, 10001)
    assert tran.mean_power_mw(time_axis, 1e-6, 9e-6, supplies(time_axis, 0.5e-3, 0.1e-3)) == pytest.approx(0.72)


def test_power_counts_only_its_window():
    time_axis = np.linspace(0, 10e-6, 10001)
    amps = np.where(time_axis < 5e-6, 1e-3, 0.25e-3)
    early = tran.mean_power_mw(time_axis, 0, 5e-6 - 1e-9, supplies(time_axis, amps, 0))
    late = tran.mean_power_mw(time_axis, 5e-6 + 1e-9, 10e-6, supplies(time_axis, amps, 0))
    assert early == pytest.approx(1.2)
    assert late == pytest.approx(0.3)


def test_power_with_the_wrong_sign_fails():
    time_axis = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ValueError):
        tran.mean_power_mw(time_axis, 0, 10e-6, supplies(time_axis, -0.5e-3, 0))


def test_power_window_outside_the_record_fails():
    time_axis = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ValueError):
        tran.mean_power_mw(time_axis, 5e-6, 20e-6, supplies(time_axis, 0.5e-3, 0))


# LOGIC PINS
def test_edge_levels_move_after_their_edge_in_whole_picoseconds():
    lines = tran.edge_levels([0, 1, 1, 0]).split("\n+ ")
    assert lines[0] == "0 {0}"
    # edge k at CLOCK_DELAY + k slots, the register 1 ns later
    assert lines[1] == "136000p {0} 136200p {vddd}"
    assert lines[2] == "386000p {vddd} 386200p {0}"
    assert len(lines) == 3


def test_pin_source_static_and_played():
    assert tran.pin_source("TEST", 1) == "VTEST TEST_s 0 {vddd}\nRTEST TEST_s TEST 50"
    assert tran.pin_source("CHOP", [1, 1]).startswith("VCHOP CHOP_s 0 pwl(0 {vddd})")


def test_deck_sets_the_code_pins():
    text = tran.deck("h.lib", "n.spice", "out.data", 1e-6, code=5)
    assert "VCODE0 CODE0_s 0 {vddd}" in text and "VCODE1 CODE1_s 0 {0}" in text and "VCODE2 CODE2_s 0 {vddd}" in text
    assert "sin(0.55 0 " in tran.deck("h.lib", "n.spice", "out.data", 1e-6, tone=False)


def test_slot_levels_hold_slot_zero_through_reset():
    assert list(tran.slot_levels([1, 0, 1])) == [1] * tran.FIRST_EDGE + [1, 0, 1]


def test_deciding_dither_takes_a_in_even_slots():
    assert list(tran.deciding_dither(np.array([1, 1, 0, 0]), np.array([0, 0, 1, 1]))) == [1, 0, 0, 1]
    assert list(tran.deciding_dither(np.array([0, 0, 1, 1]), np.array([1, 1, 0, 0]))) == [0, 1, 1, 0]
