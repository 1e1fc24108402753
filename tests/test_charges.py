import math
import re
from pathlib import Path

import numpy as np
import pytest

from vouch_notch import charges

CASES = Path(__file__).parent / "cases"
KNOWN_CODES = (9, 55)

# KNOWN CIRCUIT
# Per path: C_F, input, DAC, beta as (26 + code)/41 off by a known amount, and the loads
KNOWN = {
    "A": dict(c_f=2.1e-12, k=0.2, dac=0.19, beta={9: 35 / 41 * 1.001, 55: 81 / 41 * 0.998},
              load_active={9: 1.6, 55: 3.1}, load_correction=0.5),
    "B": dict(c_f=2.3e-12, k=0.18, dac=0.21, beta={9: 35 / 41 * 0.999, 55: 81 / 41 * 1.003},
              load_active={9: 1.5, 55: 3.0}, load_correction=0.45),
}


def slot_events(path, pairs, circuit):
    """(time, differential charge, charge on both sides) of each step of a path's meters.

    Each slot moves its switched charge after its phases close, steps X (and OUT) at its
    pin changes, and leaves a channel charge that varies from slot to slot when its top
    plates open; both sides also carry a leakage ramp and a common offset."""
    c_f = circuit["c_f"]
    swing = 2 * charges.X_STEP
    events = []
    out_before = 0
    for index, pair in enumerate(pairs):
        correction, active = charges.pair_slots(path, index)
        for slot, moved, window in (
                (correction,
                 c_f * circuit["dac"] * (charges.VREFP - charges.VREFN) * (1 if pair.ys else -1) + 3e-16,
                 c_f * (1 + circuit["load_correction"]) * swing if index else 0.0),
                (active,
                 -c_f * circuit["k"] * 2 * charges.INPUT_STEP * pair.input * (1 if pair.pol else -1)
                 + c_f * circuit["beta"].get(pair.code, 0.0) * 2 * charges.OTHER_STEP * pair.other - 5e-16,
                 c_f * 2 * charges.OUT_STEP * (pair.out - out_before)
                 - c_f * (1 + circuit["load_active"].get(pair.code, 1.2)) * swing)):
            start = charges.slot_start(slot)
            events += [(start + charges.BOTTOMS_CLOSE, moved, 2e-15),
                       (start + charges.CHANGE, window, -1e-15),
                       (start + charges.SLOT + charges.TOPS_OPEN, 1e-16 * (1 + math.sin(slot)), 4e-15)]
        out_before = pair.out
    return events


def known_record(pairs):
    """wrdata text of both paths' meters for the known circuit, in volts of 1 pF meters."""
    stop = charges.stop_time(pairs)
    grid = {0.0, stop}
    columns = {}
    for path in charges.PATHS:
        events = slot_events(path, pairs, KNOWN[path])
        for time, _, _ in events:
            grid |= {time, time + 1e-9}
        grid |= set(charges.readout_times(path, pairs).ravel())
        columns[path] = events
    times = np.array(sorted(t for t in grid if 0 <= t <= stop))

    values = []
    for path in charges.PATHS:
        differential = np.zeros_like(times)
        common = 7e-13 + 2e-6 * times   # offset and leakage
        for time, moved, both in columns[path]:
            share = np.clip((times - time) / 1e-9, 0, 1)
            differential += moved * share
            common = common + both * share
        values += [(common + differential / 2) / charges.CHARGE_SCALE, (common - differential / 2) / charges.CHARGE_SCALE]

    names = [f"v(q{side}{path.lower()})" for path in charges.PATHS for side in charges.SIDES]
    lines = [" ".join(f"time {name}" for name in names)]
    for row, time in enumerate(times):
        lines.append(" ".join(f"{time:.9e} {column[row]:.12e}" for column in values))
    return "\n".join(lines) + "\n"


# KNOWN ANSWER
def test_known_record_is_current():
    # the committed record is what known_record writes
    assert (CASES / "charges_known.txt").read_text() == known_record(charges.plan(KNOWN_CODES))


def test_known_answer():
    pairs = charges.plan(KNOWN_CODES)
    readings = charges.meter_readings(CASES / "charges_known.txt", pairs)
    for path in charges.PATHS:
        result = charges.path_charges(pairs, readings[path])
        known = KNOWN[path]
        assert result.c_f == pytest.approx(known["c_f"], rel=1e-9)
        assert result.k == pytest.approx(known["k"], rel=1e-9)
        assert result.dac == pytest.approx(known["dac"], rel=1e-9)
        assert result.load_correction == pytest.approx(known["load_correction"], rel=1e-9)
        for code in KNOWN_CODES:
            assert result.beta[code] == pytest.approx(known["beta"][code], rel=1e-9)
            assert result.load_active[code] == pytest.approx(known["load_active"][code], rel=1e-9)


def test_sides_swapped_fail():
    # n less p flips C_F with every charge, which would leave the ratios as they were
    pairs = charges.plan(KNOWN_CODES)
    readings = charges.meter_readings(CASES / "charges_known.txt", pairs)
    with pytest.raises(ValueError):
        charges.path_charges(pairs, -readings["A"])


# GARBLED OR MISSING RECORDS
@pytest.mark.parametrize("name", [
    "missing.txt",
    "charges_truncated.txt",          # stops before the last readouts
    "charges_nan.txt",
    "charges_text_line.txt",          # an ngspice message inside the data
    "charges_sides_swapped.txt",      # header names the n side first
    "charges_three_meters.txt",
])
def test_bad_record_fails(name):
    with pytest.raises(ValueError):
        charges.meter_readings(CASES / name, charges.plan(KNOWN_CODES))


def test_record_of_other_codes_fails():
    # the same record read for more codes misses their slots
    with pytest.raises(ValueError):
        charges.meter_readings(CASES / "charges_known.txt", charges.plan((9, 55, 0)))


# ARITHMETIC
def known_readings(path="A"):
    pairs = charges.plan(KNOWN_CODES)
    return pairs, charges.meter_readings(CASES / "charges_known.txt", pairs)[path]


def test_partner_missing_fails():
    pairs, readings = known_readings()
    with pytest.raises(ValueError):
        charges.path_charges(pairs[:-1], readings[:-1])


def test_wrong_shape_fails():
    pairs, readings = known_readings()
    with pytest.raises(ValueError):
        charges.path_charges(pairs, readings[:, :, :3])


def test_not_finite_fails():
    pairs, readings = known_readings()
    readings = readings.copy()
    readings[-1, 1, 2] = np.nan
    with pytest.raises(ValueError):
        charges.path_charges(pairs, readings)


def test_zero_feedback_charge_fails():
    # OUT's step moved nothing: C_F would be zero and every ratio infinite
    pairs, readings = known_readings()
    readings = readings.copy()
    rise = next(index for index, pair in enumerate(pairs) if pair.role == "feedback" and pair.out == 1)
    readings[rise, 1] = readings[rise + 1, 1]
    with pytest.raises(ValueError), np.errstate(divide="ignore", invalid="ignore"):
        charges.path_charges(pairs, readings)


# WORST VALUES
@pytest.mark.parametrize("values, key", [
    ({"a": 3.0, "b": -5.0}, "b"),
    ({"b": -5.0, "a": 3.0}, "b"),
    ({"a": 5.0, "b": -3.0}, "a"),
    ({"b": -3.0, "a": 5.0}, "a"),
])
def test_worst_takes_largest_magnitude(values, key):
    assert charges.worst(values) == (key, values[key])


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        charges.worst({})


def result_with(beta_a, beta_b):
    make = lambda beta: charges.PathCharges(c_f=2e-12, k=0.2, dac=0.2, beta=beta,
                                            load_active={code: 1.0 for code in beta}, load_correction=0.5)
    return {"A": make(beta_a), "B": make(beta_b)}


@pytest.mark.parametrize("swap", [False, True])
def test_figures_take_worst_path_and_code(swap):
    ideal = {0: 26 / 41, 32: 58 / 41}
    first = {0: ideal[0] * (1 + 100e-6), 32: ideal[32] * (1 - 300e-6)}
    second = {0: ideal[0] * (1 - 50e-6), 32: ideal[32]}
    beta_a, beta_b = (second, first) if swap else (first, second)
    where, values = charges.figures(result_with(beta_a, beta_b))
    assert values["beta_err_ppm_max"] == pytest.approx(300, rel=1e-6)
    assert f"path {'B' if swap else 'A'} code 32" in where
    # A against B is about 150 ppm at code 0 and 300 ppm at code 32, either way round
    assert "mismatch worst at code 32" in where
    assert values["path_beta_mismatch_ppm"] == pytest.approx(300, rel=1e-3)


def test_figures_need_same_codes():
    with pytest.raises(ValueError):
        charges.figures(result_with({0: 26 / 41}, {32: 58 / 41}))


# PLAN AND DECK
@pytest.mark.parametrize("codes", [[], [56], [-1], [3, 3]])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        charges.plan(codes)


def test_deck_sources_move_forward():
    text = charges.deck("header.spice", "cells.spice", "out.data", charges.plan(KNOWN_CODES))
    assert text.count(" vn_capbank") == 2 and text.count(" vn_sc") == 2
    sources = re.findall(r"pwl\(([^)]*)\)", text)
    assert len(sources) == 4 + 2 * (2 * 4 + 8)
    for corners in sources:
        times = [int(word[:-1]) for word in corners.split()[0::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_code_sources_follow_the_plan():
    # bit 3 of path A goes high in the correction slot of code 9's first pair
    pairs = charges.plan(KNOWN_CODES)
    waves = charges.path_waveforms("A", pairs)
    first = next(index for index, pair in enumerate(pairs) if pair.code == 9)
    correction, _ = charges.pair_slots("A", first)
    rise = round((charges.slot_start(correction) + charges.CHANGE + charges.PIN_EDGE) * 1e12)
    assert f"{rise}p 1" in waves["code3"]
    assert f"{rise}p 1" not in waves["code2"]


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(RuntimeError):
        charges.ratios(tmp_path, tmp_path / "missing_header.spice", tmp_path / "missing_cells.spice", [0])


def test_iterations_from_rusage():
    assert charges.iterations(CASES / "charges_rusage.txt") == 90243


def test_iterations_missing_fails():
    with pytest.raises(ValueError):
        charges.iterations(CASES / "charges_text_line.txt")
