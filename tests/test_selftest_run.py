import re

import numpy as np
import pytest

from vouch_notch import demod, rtl, selftest, selftest_run, tran

PICOSECONDS = round(tran.SLOT * 1e12)


def transitions(source):
    """Start times in ps of the ramps of a played pin's PWL."""
    return [int(found) for found in re.findall(r"\+ (\d+)p ", source)]


def clock_falls(stop):
    return [int(line.split()[4][:-1]) for line in tran.clock_corners(stop).split("\n+ ")[1:]]


# CHOP TIMING
def test_chop_moves_a_register_delay_after_the_falling_edge():
    chop = np.array([0, 0, 0, 1, 1, 0, 0])
    moves = transitions(selftest_run.chop_source(chop))
    # slot 3 starts at edge FIRST_EDGE + 3, the CLK falls half a slot later, the register 1 ns after that
    falls = clock_falls(2e-6)
    assert moves == [falls[tran.FIRST_EDGE + 3] + 1000, falls[tran.FIRST_EDGE + 5] + 1000]
    assert moves[0] == 10000 + (tran.FIRST_EDGE + 3) * PICOSECONDS + PICOSECONDS // 2 + 1000


def test_chop_source_drives_through_50_ohm_from_its_reset_level():
    source = selftest_run.chop_source(np.array([1, 1, 0]))
    assert source.startswith("VCHOP CHOP_s 0 pwl(0 {vddd}")
    assert source.endswith("\nRCHOP CHOP_s CHOP 50")


def test_deck_holds_test_high_code_zero_and_no_tone():
    chop = np.array([0, 0, 0, 1, 1, 0])
    dith_a = np.array([0, 1, 1, 0, 0, 0])
    text = selftest_run.deck("h.lib", "n.spice", "out.data", 2e-6, chop, dith_a, np.zeros(6, dtype=int))
    assert "VTEST TEST_s 0 {vddd}" in text
    assert all(f"VCODE{bit} CODE{bit}_s 0 {{0}}" in text for bit in range(6))
    assert "sin(0.55 0 " in text
    assert text.count("VCHOP ") == 1 and selftest_run.chop_source(chop) in text
    # DITHA still moves after the rising edge
    dither = text.split("VDITHA ")[1].split("RDITHA")[0]
    assert transitions(dither) == [10000 + (tran.FIRST_EDGE + slot) * PICOSECONDS + 1000 for slot in (1, 3)]


# SLOT COUNTS
def test_the_run_reads_past_done():
    assert selftest_run.DONE_AT == selftest.SYNC_SLOTS + selftest.LEAD + selftest.RECORD + 3
    assert selftest_run.SLOTS > selftest_run.DONE_AT
    assert selftest_run.slot_count(None) == selftest_run.SLOTS
    assert selftest_run.slot_count("200") == 200


@pytest.mark.parametrize("setting", ["", "abc", "2.5", "0", "-200", str(selftest_run.SLOTS + 1)])
def test_a_garbled_slot_count_fails(setting):
    with pytest.raises(ValueError):
        selftest_run.slot_count(setting)


def model_levels(count):
    model = selftest.run(selftest_run.CODE)
    douta, doutb = rtl.path_levels(model.bits[:count - 1])
    return model, douta, doutb


def test_the_rtl_gives_the_model_mag_in_the_done_slot():
    model, douta, doutb = model_levels(selftest_run.SLOTS)
    record = rtl.play(selftest_run.test_inputs(douta, doutb)).record
    outcome = selftest_run.result(record, selftest_run.SLOTS)
    assert outcome.done and outcome.slot == selftest_run.DONE_AT
    assert outcome.mag == model.magnitude
    assert outcome.passed == (outcome.low <= outcome.mag <= outcome.high)
    assert selftest.magnitude(*selftest_run.correlation(demod.interleave(douta, doutb), record["phase"])) == model.magnitude


def test_a_run_cut_before_done_reports_no_done():
    count = selftest_run.DONE_AT
    _, douta, doutb = model_levels(count)
    outcome = selftest_run.result(rtl.play(selftest_run.test_inputs(douta, doutb)).record, count)
    assert not outcome.done and outcome.mag is None


# PYTHON CORRELATOR
def reference_stream(delay):
    count = selftest.SYNC_SLOTS + selftest.LEAD + selftest.RECORD + 4
    phase = np.zeros(count, dtype=np.int64)
    phase[selftest.SYNC_SLOTS:] = selftest.accumulator(count - selftest.SYNC_SLOTS, selftest_run.CODE)
    _, sine = selftest.references(phase)
    return np.roll(sine, delay)[:-1], phase


def test_correlation_counts_every_aligned_bit():
    stream, phase = reference_stream(1)
    assert selftest_run.correlation(stream, phase)[1] == selftest.RECORD
    assert selftest_run.correlation(-stream, phase)[1] == -selftest.RECORD


@pytest.mark.parametrize("delay", [0, 2])
def test_correlation_minds_the_slot(delay):
    stream, phase = reference_stream(delay)
    assert abs(selftest_run.correlation(stream, phase)[1]) < 0.7 * selftest.RECORD


# RTL RECORD
def record(done_slot=None, count=8, mag=500, low=400, high=600):
    done = np.zeros(count, dtype=int)
    if done_slot is not None:
        done[done_slot:] = 1
    return {
        "done": done, "pass": done * int(low <= mag <= high), "mag": done * mag,
        "low": np.full(count, low), "high": np.full(count, high), "chop": np.zeros(count, dtype=int),
    }


@pytest.mark.parametrize("done_slot", [3, 6])
def test_result_reads_the_first_done_slot(done_slot):
    outcome = selftest_run.result(record(done_slot), 8)
    assert outcome == selftest_run.Result(True, True, 500, 400, 600, done_slot)


@pytest.mark.parametrize("mag, passed", [(399, False), (400, True), (600, True), (601, False)])
def test_result_pass_at_the_window_edges(mag, passed):
    assert selftest_run.result(record(4, mag=mag), 8).passed == passed


def test_result_without_done():
    outcome = selftest_run.result(record(None), 8)
    assert not outcome.done and not outcome.passed and outcome.mag is None and outcome.slot is None


def damaged(change):
    values = record(3)
    change(values)
    return values


@pytest.mark.parametrize("values", [
    damaged(lambda values: values["done"].__setitem__(6, 0)),      # DONE falls
    damaged(lambda values: values["mag"].__setitem__(5, 501)),     # MAG moves after DONE
    damaged(lambda values: values["pass"].__setitem__(slice(3, None), 0)),  # PASS against the window
    damaged(lambda values: values["done"].__setitem__(7, 2)),      # not a level
    damaged(lambda values: values["mag"].__setitem__(7, -1)),      # negative MAG
    damaged(lambda values: values.__setitem__("low", values["low"][:7])),  # short column
    damaged(lambda values: values.pop("high")),                    # missing column
])
def test_a_garbled_record_fails(values):
    with pytest.raises(ValueError):
        selftest_run.result(values, 8)


@pytest.mark.parametrize("values, count", [({}, 4), ({"chop": np.zeros(3, dtype=int)}, 4), ({"chop": np.array([0, 1, 2, 0])}, 4)])
def test_bad_pin_levels_fail(values, count):
    with pytest.raises(ValueError):
        selftest_run.levels(values, "chop", count)
