from collections import namedtuple

import numpy as np
from scipy import signal

# CLOCK AND LEVELS
FS_HZ = 8e6
FS_VOLTS = 0.6  # differential peak full scale

# RATIOS (unit capacitors per side)
C_F = 41
C_IN = 8
C_D = 8
C_BETA_FIXED = 26
K = C_IN / C_F
CODE_MAX = 55  # 56..63 give beta >= 2, the logic clamps them to 55
DITHER = 1 / 4  # FS/4 at the input, k*FS/4 = 29 mV at the comparator

LoopRun = namedtuple("LoopRun", "bits state residue")


def clamp_code(code):
    code = int(code)
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} outside 0..63")
    return min(code, CODE_MAX)


def beta(code):
    return (C_BETA_FIXED + clamp_code(code)) / C_F


def design_frequency(code, fs=FS_HZ):
    return fs / (2 * np.pi) * np.arccos(beta(code) / 2)


def polarity(count, lead="A"):
    # ++-- at the full rate, the leading path takes the first slot of each pair
    offset = {"A": 0, "B": 1}[lead]
    n = np.arange(count) - offset
    return np.where((n // 2) % 2 == 0, 1, -1)


def lfsr_dither(count, amplitude=DITHER, seed=0x2A5B):
    # 15-bit Fibonacci LFSR, x^15 + x^14 + 1, one bit a slot
    state = seed & 0x7FFF
    if state == 0:
        raise ValueError("LFSR seed must be nonzero")
    bits = np.empty(count)
    for n in range(count):
        bit = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | bit) & 0x7FFF
        bits[n] = bit
    return amplitude * (2 * bits - 1)


def run(x, code, dither=None, k=K, clip=None, lead="A"):
    """Two interleaved chopped integrators, A in even slots.

    x is in FS units (0.5 is a -6 dBFS peak). state (active slot) and residue
    (correction slot) are the integrator output in units of k*FS, so that volts()
    gives volts differential. dither is added at the comparator in the same units,
    where k*FS/4 volts, the dither pair's FS/4 referred to the input, is 1/4: an
    array with one value a slot, or a scalar offset. clip limits the OTA output in
    both slots, in volts differential. lead="B" pairs the pol the wrong way round.
    """
    x = np.asarray(x, dtype=float)
    count = len(x)
    b = beta(code)
    pol = polarity(count, lead).tolist()
    offset = np.broadcast_to(0.0 if dither is None else np.asarray(dither, float), (count,)).tolist()
    limit = np.inf if clip is None else clip / (k * FS_VOLTS)
    previous = np.concatenate(([0.0], x[:-1])).tolist()

    residue = [0.0, 0.0]  # last residue of A and of B
    bits = np.empty(count, dtype=int)
    state = np.empty(count)
    residues = np.empty(count)
    for n in range(count):
        path = n & 1
        cross = b if path else -b
        s = residue[path] + pol[n] * previous[n] + cross * residue[1 - path]
        s = min(max(s, -limit), limit)
        ys = 1 if s + offset[n] >= 0 else -1
        r = min(max(s - ys, -limit), limit)
        residue[path] = r
        bits[n] = pol[n] * ys
        state[n] = s
        residues[n] = r
    return LoopRun(bits, state, residues)


def modulate(x, code, dither=None, k=K, clip=None, lead="A"):
    return run(x, code, dither, k, clip, lead).bits


def volts(s, k=K):
    return k * FS_VOLTS * np.asarray(s)


def peak_swing(loop_run, k=K):
    # OTA output in the active (state) and correction (residue) slots
    return float(np.max(np.abs(volts(np.concatenate((loop_run.state, loop_run.residue)), k))))


def polyphase_reference(x, beta_value, dither=None):
    # Feng et al., Section V: v(n) = x(n-1) + e(n-2) - beta e(n-1)
    x = np.asarray(x, dtype=float)
    count = len(x)
    offset = np.broadcast_to(0.0 if dither is None else np.asarray(dither, float), (count,)).tolist()
    previous = np.concatenate(([0.0], x[:-1])).tolist()
    error = [0.0, 0.0]  # e(n-2), e(n-1)
    bits = np.empty(count, dtype=int)
    for n in range(count):
        v = previous[n] + error[0] - beta_value * error[1]
        y = 1 if v + offset[n] >= 0 else -1
        error = [error[1], y - v]
        bits[n] = y
    return bits


def tone_input(count, amplitude=0.5, frequency=FS_HZ / 8, phase=0.0, fs=FS_HZ):
    n = np.arange(count)
    return amplitude * np.cos(2 * np.pi * frequency / fs * n + phase)


# SPECTRUM
KAISER_BETA = 20  # sidelobes below -150 dB
TONE_HALF_WIDTH = 8  # bins, the main lobe ends at +-6.4


def sndr_db(y, f_tone, band=4e3, fs=FS_HZ):
    """In-band SNDR around a tone.

    Kaiser window (beta 20) over the whole record. Bins within band/2 of f_tone are
    in band. Bins closer than 8 bins to the tone's exact position carry the tone. The
    noise of the remaining in-band bins is scaled up to the full band.
    """
    y = np.asarray(y, dtype=float)
    count = len(y)
    window = signal.windows.kaiser(count, KAISER_BETA, sym=False)
    power = np.abs(np.fft.rfft(window * y)) ** 2
    bins = np.arange(len(power))
    position = f_tone * count / fs
    in_band = np.abs(bins - position) <= band / 2 * count / fs
    tone_bins = np.abs(bins - position) < TONE_HALF_WIDTH
    noise_bins = in_band & ~tone_bins
    if noise_bins.sum() < 8 or not (tone_bins & in_band).any():
        raise ValueError(f"record of {count} samples too short for a {band:g} Hz band")
    noise = power[noise_bins].sum() * in_band.sum() / noise_bins.sum()
    tone = power[tone_bins].sum()
    return 10 * np.log10(tone / noise)


def notch_frequency(y, fs=FS_HZ, segment=4096, span=10e3, low=FS_HZ / 64, high=FS_HZ / 2 - FS_HZ / 64):
    """Centre of the noise notch.

    The shaped noise goes as (2 cos w - beta)^2, a parabola in u = 2 cos w, so a
    quadratic fit in u around the lowest Welch bin gives the zero. The fit spans
    +-span at fs/8 and the same range of u elsewhere, and weighs each bin by the
    inverse of the fitted density so that the deep bins count. The stimulus must
    whiten the error (a dither of +-FS/2 does): the idle tones of a lightly dithered
    loop put false minima between their lines.
    """
    frequency, density = signal.welch(np.asarray(y, float), fs, window="hann", nperseg=segment)
    search = (frequency >= low) & (frequency <= high)
    coarse = frequency[search][np.argmin(density[search])]
    reach = span * np.sin(np.pi / 4) / np.sin(2 * np.pi * coarse / fs)
    near = np.abs(frequency - coarse) <= reach
    u = 2 * np.cos(2 * np.pi * frequency[near] / fs)
    density = density[near]

    weight = 1 / density
    for _ in range(8):
        fit = np.polyfit(u, density, 2, w=weight)
        model = np.polyval(fit, u)
        weight = 1 / np.maximum(model, 1e-3 * model.max())
    a, b, _ = fit
    if a <= 0:
        raise ValueError(f"no notch near {coarse:.0f} Hz")
    return fs / (2 * np.pi) * np.arccos(np.clip(-b / (4 * a), -1, 1))
