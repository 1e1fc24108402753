import numpy as np
import pytest
from scipy import signal

from vouch_notch import loop

CODES = (0, 32, 55)


# CODE AND FREQUENCY
@pytest.mark.parametrize("code, frequency", [(0, 1.5892e6), (32, 999.62e3), (54, 281.8e3), (55, 199.05e3)])
def test_design_frequency(code, frequency):
    assert loop.design_frequency(code) == pytest.approx(frequency, abs=0.05e3)


def test_beta_ratios():
    assert loop.beta(0) == 26 / 41
    assert loop.beta(55) == 81 / 41
    assert loop.K == 8 / 41


@pytest.mark.parametrize("code", range(56, 64))
def test_codes_above_55_clamp(code):
    assert loop.beta(code) == loop.beta(55)


@pytest.mark.parametrize("code", (-1, 64))
def test_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        loop.beta(code)


# LOOP AGAINST THE POLYPHASE EQUATIONS
@pytest.mark.parametrize("code", CODES)
def test_paths_match_polyphase_bit_for_bit(code):
    x = loop.tone_input(6000, 0.5, 1.0e6 + 1234.5, 0.7)
    bits = loop.modulate(x, code)
    assert np.array_equal(bits, loop.polyphase_reference(x, loop.beta(code)))
    assert set(np.unique(bits)) == {-1, 1}


def test_dither_enters_at_the_comparator():
    count = 6000
    x = loop.tone_input(count, 0.5)
    dither = loop.lfsr_dither(count)
    bits = loop.modulate(x, 32, dither)
    assert np.array_equal(bits, loop.polyphase_reference(x, loop.beta(32), loop.polarity(count) * dither))
    assert not np.array_equal(bits, loop.modulate(x, 32))


def test_polarity_order():
    assert list(loop.polarity(8)) == [1, 1, -1, -1, 1, 1, -1, -1]
    assert list(loop.polarity(8, lead="B")) == [-1, 1, 1, -1, -1, 1, 1, -1]


def test_wrong_pol_order_changes_the_bits():
    x = loop.tone_input(6000, 0.5, 1.0e6 + 1234.5, 0.7)
    assert np.mean(loop.modulate(x, 32) != loop.modulate(x, 32, lead="B")) > 0.1


# NOTCH
def busy_stimulus(code, count=2**17):
    # tone away from either notch, with a dither strong enough to whiten the error
    frequency = 2.2e6 if loop.design_frequency(code) > 1.2e6 else 1.7e6
    dither = np.random.default_rng(21).uniform(-0.35, 0.35, count)
    return loop.tone_input(count, 0.25, frequency), dither


@pytest.mark.parametrize("code", CODES)
def test_notch_estimate_on_known_ntf(code):
    white = np.random.default_rng(5).uniform(-1, 1, 2**17)
    shaped = signal.lfilter([1, -loop.beta(code), 1], [1], white)
    assert loop.notch_frequency(shaped) == pytest.approx(loop.design_frequency(code), abs=1e3)


@pytest.mark.parametrize("code", CODES)
def test_notch_at_design_frequency(code):
    x, dither = busy_stimulus(code)
    assert loop.notch_frequency(loop.modulate(x, code, dither)) == pytest.approx(loop.design_frequency(code), abs=1.5e3)


@pytest.mark.parametrize("code", CODES)
def test_b_leading_moves_notch_to_mirror(code):
    x, dither = busy_stimulus(code)
    mirror = loop.FS_HZ / 2 - loop.design_frequency(code)
    assert loop.notch_frequency(loop.modulate(x, code, dither, lead="B")) == pytest.approx(mirror, abs=1.5e3)


# SNDR
def noisy_tone(snr_db, frequency, count=2**20, band=4e3):
    amplitude = 0.5
    in_band = band / (loop.FS_HZ / 2)
    sigma = np.sqrt(amplitude**2 / 2 / 10 ** (snr_db / 10) / in_band)
    noise = np.random.default_rng(3).normal(0, sigma, count)
    return loop.tone_input(count, amplitude, frequency, 0.4) + noise


@pytest.mark.parametrize("snr_db", (60, 75, 90))
@pytest.mark.parametrize("frequency", (1e6, 1e6 + 1234.567))
def test_sndr_reads_known_snr(snr_db, frequency):
    assert loop.sndr_db(noisy_tone(snr_db, frequency), frequency) == pytest.approx(snr_db, abs=0.5)


def test_sndr_ignores_out_of_band_tone():
    y = noisy_tone(75, 1e6) + 0.3 * loop.tone_input(2**20, 1, 1.01e6)
    assert loop.sndr_db(y, 1e6) == pytest.approx(75, abs=0.5)


def test_sndr_counts_in_band_spur():
    y = noisy_tone(90, 1e6) + 10 ** (-70 / 20) * 0.5 * loop.tone_input(2**20, 1, 1e6 + 1500)
    assert loop.sndr_db(y, 1e6) == pytest.approx(70, abs=0.5)


def test_sndr_short_record_fails():
    with pytest.raises(ValueError):
        loop.sndr_db(np.ones(1024), 1e6)


# The tone at fs/8 repeats every 8 samples, and phases near a multiple of pi/8
# leave the lightly dithered loop about 10 dB worse than the rest.
@pytest.mark.parametrize("phase, least", [(1.0, 78), (0.0, 70)])
def test_ideal_sndr_at_fs_over_8(phase, least):
    count = 2**18
    x = loop.tone_input(count, 0.5, loop.FS_HZ / 8, phase)
    bits = loop.modulate(x, 32, loop.lfsr_dither(count))
    assert loop.sndr_db(bits, loop.FS_HZ / 8) > least


# SWING
# The plan's peaks are with FS/8 dither; FS/4 adds about 0.03 V at code 0 and 0.05 V at code 55
@pytest.mark.parametrize("code, amplitude, volts", [(0, 1 / 8, 0.28), (32, 1 / 8, 0.35), (55, 1 / 8, 0.51), (0, 1 / 4, 0.31), (32, 1 / 4, 0.38), (55, 1 / 4, 0.56)])
def test_peak_swing(code, amplitude, volts):
    count = 2**16
    frequency = loop.design_frequency(code)
    run = loop.run(loop.tone_input(count, 0.5, frequency), code, loop.lfsr_dither(count, amplitude))
    assert loop.peak_swing(run) == pytest.approx(volts, abs=0.015)


@pytest.mark.parametrize("state, residue", [([0.1, -2.0], [0.5, 0.0]), ([-0.1, 2.0], [-0.5, 0.0]), ([0.1, 0.2], [-3.0, 0.5]), ([0.1, 0.2], [0.5, 3.0])])
def test_peak_swing_takes_either_sign_and_slot(state, residue):
    run = loop.LoopRun(np.ones(2), np.array(state), np.array(residue))
    largest = max(np.abs(state + residue))
    assert loop.peak_swing(run) == pytest.approx(loop.K * 0.6 * largest)


def test_clip_limits_the_swing():
    count = 4096
    run = loop.run(loop.tone_input(count, 0.5, loop.design_frequency(55)), 55, clip=0.3)
    assert loop.peak_swing(run) == pytest.approx(0.3)


def test_lfsr_is_balanced_and_fixed():
    dither = loop.lfsr_dither(32767)
    assert set(np.unique(dither)) == {-loop.DITHER, loop.DITHER}
    assert dither.sum() == pytest.approx(loop.DITHER)  # 2^14 ones against 2^14 - 1 zeros
    assert np.array_equal(dither, loop.lfsr_dither(32767))
