import numpy as np
import pytest

from vouch_notch import loop, model

CODES = (0, 32, 55)


def with_path(one, **changes):
    path = model.Path(**{**one.paths[0].__dict__, **changes})
    return model.Model(paths=(path, path), settle_active=one.settle_active,
                       settle_correction=one.settle_correction)


# IDEAL LIMIT
@pytest.mark.parametrize("code", CODES)
def test_ideal_model_matches_the_ideal_loop_bit_for_bit(code):
    count = 6000
    x = loop.tone_input(count, 0.5, 1.0e6 + 1234.5, 0.7)
    bits = loop.lfsr_dither(count, 1.0) > 0
    y, _ = model.run(model.ideal(code), model.FS_VOLTS * x, bits)
    # DITH = 0 lowers the trip point: the comparator sees s + dither
    assert np.array_equal(y, loop.modulate(x, code, loop.DITHER * (1 - 2 * bits.astype(int))))


@pytest.mark.parametrize("code", range(56))
def test_ideal_notch_is_the_design_frequency(code):
    assert model.notch_hz(model.ideal(code)) == pytest.approx(loop.design_frequency(code), abs=0.01)


# FINITE GAIN AND SETTLING
def test_finite_gain_moves_the_notch_as_the_plan_says():
    # cos(theta) falls by (1 + k/2 + dac/2 + beta/2 + x_fixed)/A relative, here with the
    # plan's ratios and no wiring: at code 55 and 69 dB about 6.2 kHz up
    gain = 10 ** (69 / 20)
    shift = model.notch_hz(model.ideal(55, gain)) - loop.design_frequency(55)
    beta = loop.beta(55)
    relative = (1 + loop.K + beta / 2) / gain
    theta = np.arccos(beta / 2)
    expected = model.FS_HZ / (2 * np.pi) * np.cos(theta) / np.sin(theta) * relative
    assert shift == pytest.approx(expected, rel=0.03)
    assert 5.5e3 < shift < 7e3


@pytest.mark.parametrize("gain, active, correction, code", [
    (1000, 0, 0, 0), (1000, 0, 0, 32), (1e12, 0.005, 0, 0), (1e12, 0.005, 0, 32),
    (1e12, 0.005, 0, 55), (1000, 0.003, 0.002, 0), (1000, 0.003, 0.002, 32)])
def test_notch_of_the_linear_loop_matches_the_simulated_loop(gain, active, correction, code):
    one = model.ideal(code, gain)
    one.settle_active, one.settle_correction = active, correction
    count = 2**17
    trip = np.random.default_rng(21).uniform(-0.35, 0.35, count) * loop.K * model.FS_VOLTS
    frequency = 2.2e6 if loop.design_frequency(code) > 1.2e6 else 1.7e6
    y, _ = model.run(one, loop.tone_input(count, 0.25 * model.FS_VOLTS, frequency), trip=trip)
    expected = model.notch_hz(one)
    assert loop.notch_frequency(y) == pytest.approx(expected, abs=1e3)


def test_correcting_share_alone_leaves_the_notch():
    # r = (1 - e) (s - dac ys) + e s keeps the integrator whole, only the DAC shrinks
    one = model.ideal(55)
    one.settle_correction = 0.01
    assert model.notch_hz(one) == pytest.approx(loop.design_frequency(55), abs=0.01)


def test_active_share_lowers_beta():
    one = model.ideal(55)
    one.settle_active = 0.01
    _, beta, _ = model.coefficients(one)
    assert beta == pytest.approx(0.99 * loop.beta(55))


# OTA TRANSFER
def test_transfer_gain_and_offset():
    ota = model.Transfer.linear(1000, offset=2e-3)
    assert ota(0.3) == pytest.approx(0.3e-3 + 2e-3)
    assert ota.offset() == pytest.approx(2e-3)
    assert float(ota.gain_db(0.1)) == pytest.approx(60, abs=1e-6)


def test_transfer_reads_a_falling_gain_where_it_falls():
    vout = np.linspace(-0.64, 0.64, 129)
    vin = vout / 3000 + np.where(vout > 0.4, (vout - 0.4) ** 2 * 0.05, 0)
    ota = model.Transfer(vout, vin)
    assert float(ota.gain_db(-0.5)) == pytest.approx(20 * np.log10(3000), abs=0.01)
    assert float(ota.gain_db(0.55)) < float(ota.gain_db(-0.55)) - 10


@pytest.mark.parametrize("vout, vin", [
    (np.linspace(-0.6, 0.6, 4), np.linspace(-1e-3, 1e-3, 4)),
    (np.linspace(-0.6, 0.6, 20), np.linspace(1e-3, -1e-3, 20)),
    (np.r_[np.linspace(-0.6, 0.6, 19), 0.0], np.linspace(-1e-3, 1e-3, 20)),
    (np.linspace(-0.6, 0.6, 20), np.r_[np.linspace(-1e-3, 1e-3, 19), np.nan])])
def test_transfer_refuses_short_broken_or_folded_curves(vout, vin):
    with pytest.raises(ValueError):
        model.Transfer(vout, vin)


def test_output_clips_at_the_measured_range():
    one = model.ideal(32)
    one = with_path(one, ota=model.Transfer.linear(1e6, swing=0.2))
    _, state = model.run(one, model.FS_VOLTS * loop.tone_input(4000, 0.9, 1.0e6 + 700))
    assert np.max(np.abs(state)) == pytest.approx(0.2)


# NOISE
def test_ktc_noise_counts_each_capacitor_twice():
    path = model.ideal(32).paths[0]
    kelvin, c_f = 300.0, 2.05e-12
    active, correction = model.ktc_noise(path, c_f, kelvin)
    unit = 2 * model.BOLTZMANN * kelvin / c_f
    assert active == pytest.approx(np.sqrt(unit * 2 * (loop.K + loop.beta(32))))
    assert correction == pytest.approx(np.sqrt(unit * 2 * loop.K))
    louder, _ = model.ktc_noise(path, c_f, kelvin, ota_rms=100e-6)
    assert louder ** 2 - active ** 2 == pytest.approx(((1 + loop.K + loop.beta(32)) * 100e-6) ** 2)


def test_noise_lowers_sndr_and_repeats_with_its_seed():
    one = model.ideal(32)
    quiet = model.worst_sndr(one, seed=None, count=2**16, offsets=(0,), phases=(0.0,))
    one.noise_active = one.noise_correction = 2e-3
    loud = model.worst_sndr(one, seed=3, count=2**16, offsets=(0,), phases=(0.0,))
    assert loud < quiet - 6
    assert loud == model.worst_sndr(one, seed=3, count=2**16, offsets=(0,), phases=(0.0,))


# SPECTRUM
def test_sndr_band_stays_at_fs8_when_the_tone_moves():
    count = 2**17
    n = np.arange(count)
    rng = np.random.default_rng(4)
    tone = model.FS_HZ / 8 + 1000
    y = 0.5 * np.cos(2 * np.pi * tone / model.FS_HZ * n) + 1e-3 * rng.standard_normal(count)
    # a line 2.6 kHz above fs/8 is outside fs/8 +- 2 kHz but inside the tone's own band
    y_line = y + 0.01 * np.cos(2 * np.pi * (model.FS_HZ / 8 + 2.6e3) / model.FS_HZ * n)
    assert model.sndr_db(y_line, tone) == pytest.approx(model.sndr_db(y, tone), abs=0.3)
    assert loop.sndr_db(y_line, tone) < model.sndr_db(y, tone) - 10
    # white noise of 1e-3 rms: 4 kHz of the 4 MHz Nyquist band; one record's estimate
    # scatters about 1 dB, so the noise power is averaged over 16 draws
    expected = 10 * np.log10(0.125 / (1e-6 * 4e3 / 4e6))
    clean = 0.5 * np.cos(2 * np.pi * tone / model.FS_HZ * n)
    ratios = [10 ** (-model.sndr_db(clean + 1e-3 * rng.standard_normal(count), tone) / 10) for _ in range(16)]
    assert -10 * np.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.8)


def test_sndr_refuses_a_tone_outside_the_band():
    y = np.cos(2 * np.pi * 0.2 * np.arange(2**16))
    with pytest.raises(ValueError):
        model.sndr_db(y, model.FS_HZ / 8 + 5e3)


def test_tone_amplitude_known_answer():
    n = np.arange(2**15)
    y = 0.3 * np.cos(2 * np.pi * 123e3 / model.FS_HZ * n + 0.4) + 0.1 * np.cos(2 * np.pi * 456e3 / model.FS_HZ * n)
    assert model.tone_amplitude(y, 123e3) == pytest.approx(0.3, rel=1e-3)
    assert model.tone_amplitude(y, 456e3) == pytest.approx(0.1, rel=1e-3)


def test_aliases_of_a_supply_tone_at_fs8():
    f0 = loop.design_frequency(32)
    found = model.aliases(f0 + 1e3)
    assert any(abs(f - (model.FS_HZ / 4 - f0 - 1e3)) < 1 for f in found)  # mirrored about fs/8
    assert any(abs(f - (f0 + 1e3)) < 1 for f in found)
    assert any(abs(f - (model.FS_HZ / 2 - f0 - 1e3)) < 1 for f in found)
    assert len(found) == 4


# SUPPLY SPUR
def test_supply_spur_known_answer():
    # an unchopped step of S volts per supply volt in each active slot enters as an input of
    # S/k, de-chopped by pol = sqrt(2) cos(pi n/2 - pi/4): half of sqrt(2) at fs/4 - f
    sensitivity = 0.05
    one = with_path(model.ideal(32), supply_active=(sensitivity, 0.0))
    f0 = loop.design_frequency(32)
    level = model.spur_dbfs(one, 32, f0 + 1e3, seed=None)
    expected = 20 * np.log10(sensitivity * model.SUPPLY_VOLTS / (loop.K * model.FS_VOLTS) * np.sqrt(2) / 2)
    assert level == pytest.approx(expected, abs=0.3)
    other = with_path(model.ideal(32), supply_active=(0.0, sensitivity))
    assert model.spur_dbfs(other, 32, f0 + 1e3, seed=None) == pytest.approx(level, abs=0.3)


def test_no_supply_coupling_leaves_the_noise_floor():
    f0 = loop.design_frequency(32)
    assert model.spur_dbfs(model.ideal(32), 32, f0 + 1e3, seed=None) < -95


def test_spur_refuses_a_tone_that_never_reaches_the_band():
    with pytest.raises(ValueError):
        model.spur_dbfs(model.ideal(32), 32, 1.5e6, seed=None, count=2**12)
