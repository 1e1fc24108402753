from pathlib import Path

import numpy as np
import pytest

from vouch_notch import demod, loop

CASES = Path(__file__).parent / "cases"
SLOT = demod.SLOT_SECONDS
SUPPLY = 1.2
OMEGA = 2 * np.pi / 8


# NGSPICE WRDATA
def test_read_pairs():
    time, (a, b) = demod.read_wrdata(CASES / "wrdata_pairs.txt", 2)
    assert len(time) == len(a) == len(b) == 76
    assert time[0] == 0 and time[-1] == pytest.approx(40e-9)
    assert a.max() == pytest.approx(1.2)
    assert np.any(b < a - 0.5)  # RC lag


def test_read_header_and_names():
    time, (a, b) = demod.read_wrdata(CASES / "wrdata_names.txt", ["v(a)", "v(b)"])
    reference_time, (reference_a, reference_b) = demod.read_wrdata(CASES / "wrdata_pairs.txt", 2)
    assert np.array_equal(time, reference_time)
    assert np.array_equal(a, reference_a) and np.array_equal(b, reference_b)


@pytest.mark.parametrize(
    "name, columns",
    [
        ("missing.txt", 2),
        ("wrdata_empty.txt", 2),
        ("wrdata_error_only.txt", 2),
        ("wrdata_text_line.txt", 2),
        ("wrdata_nan.txt", 2),
        ("wrdata_three_columns.txt", 2),
        ("wrdata_truncated.txt", 2),
        ("wrdata_time_mismatch.txt", 2),
        ("wrdata_time_backwards.txt", 2),
        ("wrdata_wrong_names.txt", ["v(a)", "v(b)"]),
        ("wrdata_pairs.txt", 3),
        ("wrdata_pairs.txt", 1),
        ("wrdata_names.txt", ["v(b)", "v(a)"]),
    ],
)
def test_bad_file_fails(name, columns):
    with pytest.raises(ValueError):
        demod.read_wrdata(CASES / name, columns)


# SLOTS
def dout_levels(y):
    # each path's decision, held from the slot after its active slot for two slots
    count = len(y) + 1
    douta = np.zeros(count, dtype=int)
    doutb = np.zeros(count, dtype=int)
    for slot in range(1, count):
        last = slot - 1
        own, other = (douta, doutb) if last % 2 == 0 else (doutb, douta)
        own[slot] = (y[last] + 1) // 2
        if last >= 1:
            other[slot] = (y[last - 1] + 1) // 2
    return douta, doutb


def waveform(levels, first_edge, delay=3e-9, edge=1e-9):
    # logic level changing shortly after each slot edge, as a latch output would
    time = [0.0]
    volts = [SUPPLY * levels[0]]
    for slot in range(1, len(levels)):
        start = first_edge + slot * SLOT + delay
        time += [start, start + edge]
        volts += [SUPPLY * levels[slot - 1], SUPPLY * levels[slot]]
    time.append(first_edge + (len(levels) + 1) * SLOT)
    volts.append(volts[-1])
    return np.array(time), np.array(volts)


def test_slot_bits_levels():
    levels = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    time, volts = waveform(levels, 40e-9)
    assert np.array_equal(demod.slot_bits(time, volts, 40e-9, len(levels), 0.6, SUPPLY), levels)


def test_slot_bits_inverted_threshold_sense():
    time, volts = waveform(np.array([1, 0, 1, 1]), 0.0)
    assert list(demod.slot_bits(time, SUPPLY - volts, 0.0, 4, 0.6, SUPPLY)) == [0, 1, 0, 0]


def test_slot_bits_outside_record_fails():
    time, volts = waveform(np.ones(8, dtype=int), 0.0)
    with pytest.raises(ValueError):
        demod.slot_bits(time, volts, 0.0, 12, 0.6, SUPPLY)
    with pytest.raises(ValueError):
        demod.slot_bits(time, volts, -SLOT, 8, 0.6, SUPPLY)


def test_slot_bits_undecided_fails():
    time, volts = waveform(np.array([0, 1, 0, 1]), 0.0)
    volts = np.where(time > 2.5 * SLOT, 0.65, volts)
    with pytest.raises(ValueError, match="undecided"):
        demod.slot_bits(time, volts, 0.0, 4, 0.6, SUPPLY)
    assert list(demod.slot_bits(time, volts, 0.0, 2, 0.6, SUPPLY)) == [0, 1]


# INTERLEAVE
def test_interleave_restores_stream():
    y = np.where(np.random.default_rng(4).random(200) > 0.5, 1, -1)
    douta, doutb = dout_levels(y)
    assert np.array_equal(demod.interleave(douta, doutb), y)


def test_interleave_from_waveforms():
    y = np.where(np.random.default_rng(6).random(100) > 0.5, 1, -1)
    douta, doutb = dout_levels(y)
    first_edge = 1.5e-6
    bits = [demod.slot_bits(*waveform(levels, first_edge), first_edge, len(levels), SUPPLY / 2, SUPPLY) for levels in (douta, doutb)]
    assert np.array_equal(demod.interleave(*bits), y)


def test_interleave_path_order_matters():
    y = np.where(np.random.default_rng(4).random(200) > 0.5, 1, -1)
    douta, doutb = dout_levels(y)
    assert not np.array_equal(demod.interleave(doutb, douta), y)


def test_interleave_one_slot_early_delays_stream():
    y = np.where(np.random.default_rng(4).random(200) > 0.5, 1, -1)
    douta, doutb = dout_levels(y)
    early = demod.interleave(np.concatenate(([0], douta)), np.concatenate(([0], doutb)))
    assert np.array_equal(early[2:200], y[:198])
    assert np.mean(early[2:200] != y[2:]) > 0.3


def test_interleave_one_slot_late_reads_same_decisions():
    # each decision is held for two slots
    y = np.where(np.random.default_rng(4).random(200) > 0.5, 1, -1)
    douta, doutb = dout_levels(y)
    assert np.array_equal(demod.interleave(douta[1:], doutb[1:]), y[:-1])


@pytest.mark.parametrize("douta, doutb", [([0, 1, 1], [1, 0]), ([0, 1, 2], [0, 1, 1]), ([1], [1])])
def test_interleave_bad_levels_fail(douta, doutb):
    with pytest.raises(ValueError):
        demod.interleave(douta, doutb)


# TONE
@pytest.mark.parametrize("shift", (0, 1, 3, 6))
def test_tone_of_two_level_square(shift):
    # 4 high, 4 low, centre of the high half at n = 1.5 + shift
    y = np.roll(np.tile([1, 1, 1, 1, -1, -1, -1, -1], 64), shift)
    amplitude, phase = demod.tone(y, 1 / 8)
    assert amplitude == pytest.approx(1 / (2 * np.sin(np.pi / 8)), rel=1e-9)
    assert np.angle(np.exp(1j * (phase + OMEGA * (1.5 + shift)))) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("amplitude, phase", [(0.5, 1.0), (0.25, -2.2), (0.7, 2.7)])
@pytest.mark.parametrize("cycles_per_sample", (1 / 8, 0.1234))
def test_tone_of_cosine(amplitude, phase, cycles_per_sample):
    n = np.arange(512)
    y = amplitude * np.cos(2 * np.pi * cycles_per_sample * n + phase)
    read_amplitude, read_phase = demod.tone(y, cycles_per_sample)
    assert read_amplitude == pytest.approx(amplitude, rel=1e-3)
    assert read_phase == pytest.approx(phase, abs=1e-3)


def modulator_record(phase, seed, settle=32, count=512):
    x = loop.tone_input(settle + count, 0.5, loop.FS_HZ / 8, phase)
    y = loop.modulate(x, 32, loop.lfsr_dither(settle + count, seed=seed))
    # y(n) follows x(n-1)
    expected = np.angle(np.exp(1j * (phase + OMEGA * (settle - 1))))
    return y, expected


@pytest.mark.parametrize("phase", (1.0, -2.0, 2.6))
@pytest.mark.parametrize("seed", (0x2A5B, 0x1357))
def test_tone_of_modulator(phase, seed):
    y, expected = modulator_record(phase, seed)
    amplitude, read_phase = demod.tone(y[32:], 1 / 8)
    assert demod.dbfs(amplitude) == pytest.approx(demod.dbfs(0.5), abs=0.1)
    assert np.degrees(np.angle(np.exp(1j * (read_phase - expected)))) == pytest.approx(0, abs=2)


def test_tone_through_the_transistor_path(tmp_path):
    # modulator bits as DOUTA and DOUTB waveforms in a wrdata file, read back
    y, expected = modulator_record(1.0, 0x2A5B)
    douta, doutb = dout_levels(y)
    first_edge = 2e-6
    time_a, volts_a = waveform(douta, first_edge)
    time_b, volts_b = waveform(doutb, first_edge)
    time = np.union1d(time_a, time_b)
    table = np.column_stack([time, np.interp(time, time_a, volts_a), time, np.interp(time, time_b, volts_b)])
    path = tmp_path / "dout.txt"
    np.savetxt(path, table, fmt="%.8e")

    time, (volts_a, volts_b) = demod.read_wrdata(path, ["v(douta)", "v(doutb)"])
    bits = [demod.slot_bits(time, volts, first_edge, len(douta), SUPPLY / 2, SUPPLY) for volts in (volts_a, volts_b)]
    stream = demod.interleave(*bits)
    assert np.array_equal(stream, y)
    amplitude, phase = demod.tone(stream[32:], 1 / 8)
    assert demod.dbfs(amplitude) == pytest.approx(-6.02, abs=0.1)
    assert np.degrees(np.angle(np.exp(1j * (phase - expected)))) == pytest.approx(0, abs=2)


def test_tone_short_record_fails():
    with pytest.raises(ValueError):
        demod.tone(np.ones(8), 1 / 8)


def test_dbfs():
    assert demod.dbfs(1.0) == 0
    assert demod.dbfs(0.5) == pytest.approx(-6.0206, abs=1e-4)


# TRAN BENCH CLOCK
def test_clock_corners_exact():
    from vouch_notch import tran

    lines = tran.clock_corners(1e-6).split("\n+ ")
    assert lines[0] == "0 0"
    times = [int(word[:-1]) for line in lines[1:] for word in line.split()[0::2]]
    assert times[:4] == [10000, 10200, 72500, 72700]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert {time % 125000 for time in times} == {10000, 10200, 72500, 72700}
    assert times[-1] >= 1e6
