from dataclasses import dataclass

import numpy as np
from scipy import signal

from . import loop

BOLTZMANN = 1.380649e-23
FS_HZ = loop.FS_HZ
FS_VOLTS = loop.FS_VOLTS
BAND_HZ = 4e3
DITHER_VOLTS = loop.DITHER * loop.K * FS_VOLTS  # FS/4 at the input, at the comparator


# OTA STATIC TRANSFER
class Transfer:
    """OTA input (INP - INN, volts differential) that holds a differential output v.

    The table is resampled on a uniform grid so that the loop can look it up in a
    few operations. Outside the measured range the output clips: that is the swing
    limit of the model.
    """

    POINTS = 513

    def __init__(self, vout, vin):
        vout = np.asarray(vout, float)
        vin = np.asarray(vin, float)
        order = np.argsort(vout)
        vout, vin = vout[order], vin[order]
        if len(vout) < 8 or not (np.all(np.isfinite(vout)) and np.all(np.isfinite(vin))):
            raise ValueError("OTA transfer needs at least 8 finite points")
        # the input may wander by microvolts about its trend; only a falling trend is a fold
        if np.any(np.diff(vout) <= 0) or np.polyfit(vout, vin, 1)[0] <= 0:
            raise ValueError("OTA transfer is not monotonic")
        self.low, self.high = float(vout[0]), float(vout[-1])
        self.grid = np.linspace(self.low, self.high, self.POINTS)
        self.table = np.interp(self.grid, vout, vin)
        self.step = (self.high - self.low) / (self.POINTS - 1)

    @classmethod
    def linear(cls, gain, offset=0.0, swing=0.64):
        vout = np.linspace(-swing, swing, 65)
        return cls(vout, vout / gain + offset)

    def __call__(self, v):
        return self.lookup()(v)

    def lookup(self):
        """g(v) as a plain function with its table bound, for the slot loop."""
        table = self.table.tolist()
        low, step, last = self.low, self.step, self.POINTS - 2

        def g(v):
            position = (v - low) / step
            index = int(position)
            if index < 0:
                index = 0
            elif index > last:
                index = last
            left = table[index]
            return left + (position - index) * (table[index + 1] - left)
        return g

    def slope(self, v, span=0.05):
        """dvin/dvout, the inverse of the local gain, over a window of +-span."""
        v = np.asarray(v, float)
        upper = np.interp(np.minimum(v + span, self.high), self.grid, self.table)
        lower = np.interp(np.maximum(v - span, self.low), self.grid, self.table)
        return (upper - lower) / (np.minimum(v + span, self.high) - np.maximum(v - span, self.low))

    def gain_db(self, v, span=0.05):
        return 20 * np.log10(1 / self.slope(v, span))

    def offset(self):
        return float(self(0.0))


# PARAMETERS
@dataclass
class Path:
    """One path's charge ratios, all over its own C_F, and its OTA.

    k and dac are the input and reference capacitors, beta the selected C_beta.
    x_fixed is what stays on X in both slots (wiring, the OTA's input), x_active the
    rest of X in the active slot (C_in, the selected beta bits and their top-plate
    wiring) and x_correction the rest in the correction slot (C_D and its wiring).
    supply_active and supply_correction give the change of the slot's output step per
    volt on (VDDA, VDDD).
    """
    k: float
    dac: float
    beta: float
    x_fixed: float
    x_active: float
    x_correction: float
    ota: Transfer
    supply_active: tuple = (0.0, 0.0)
    supply_correction: tuple = (0.0, 0.0)


@dataclass
class Model:
    paths: tuple
    settle_active: float = 0.0       # share of the active step left at the slot end
    settle_correction: float = 0.0   # the same for the correcting OTA's step
    noise_active: float = 0.0        # output-referred rms a slot, volts differential (estimate)
    noise_correction: float = 0.0
    dither: float = DITHER_VOLTS     # comparator dither, volts at the comparator


def ideal(code, gain=None):
    """The ratios of the plan, with an OTA of infinite (or the given) gain."""
    ota = Transfer.linear(1e12 if gain is None else gain)
    k = loop.K
    beta = loop.beta(code)
    path = Path(k=k, dac=k, beta=beta, x_fixed=0.0, x_active=k + beta, x_correction=k, ota=ota)
    return Model(paths=(path, path))


def ktc_noise(path, c_f, kelvin, ota_rms=0.0):
    """Output-referred rms noise of one path in its active and correction slots (estimate).

    Each capacitor that samples and then dumps its charge adds 2kT/C differential twice
    (sampling and transfer); C_in and the beta array in the active slot, C_D in the
    correction slot. The OTA's sampled noise at X reaches the output through the noise
    gain of the slot.
    """
    unit = 2 * BOLTZMANN * kelvin / c_f
    active = unit * 2 * (path.k + path.beta) + ((1 + path.x_fixed + path.x_active) * ota_rms) ** 2
    correction = unit * 2 * path.dac + ((1 + path.x_fixed + path.x_correction) * ota_rms) ** 2
    return float(np.sqrt(active)), float(np.sqrt(correction))


# LOOP
def solve(right, load, g, low, high):
    """Output v of a slot whose charge balance at X is v + (1 + load) g(v) = right.

    Two fixed-point steps: each shrinks the error by (1 + load)/A, about 1e-3.
    """
    v = right - (1 + load) * g(right)
    v = right - (1 + load) * g(v)
    return low if v < low else high if v > high else v


def run(model, x, dither_bits=None, supply=None, seed=None, start=None, trip=None):
    """Bits of the two-path loop, slot by slot, in volts differential.

    Slot n: path P = n mod 2 integrates (active) while Q = 1 - P adds its DAC charge
    (correction). Charge at X is conserved across each slot; X sits at -g(v) below its
    reset level when the OTA holds v, which is where finite gain enters:

      correction:  r_Q + (1 + x_fixed + x_corr) g(r_Q) = s_Q + (1 + x_fixed) g(s_Q) - dac FS ys_Q
      active:      s_P + (1 + x_fixed + x_act) g(s_P) = r_P + (1 + x_fixed) g(r_P)
                                                       + k pol(n) x(n-1) -+ beta r_Q

    with -beta r_B in A's slot and +beta r_A in B's. Each output then misses its target
    by the settling share of the slot's step. ys = sign(s + dither); y(n) = pol(n) ys.

    x: input in volts differential, one sample a slot, x[n] taken at the end of slot n.
    dither_bits: DITH of the deciding path each slot (0 lowers the trip point by the
    dither), None for DITH = 0 throughout. supply: (vdda, vddd) in volts about their
    nominal values, one sample a slot. seed: the noise draw, None for no noise.
    trip: in place of the dither bits, the volts added at the comparator each slot.
    """
    x = np.asarray(x, float)
    count = len(x)
    pol = loop.polarity(count).tolist()
    sampled = np.concatenate(([0.0], x[:-1])).tolist()
    if trip is None:
        bits = np.zeros(count, int) if dither_bits is None else np.asarray(dither_bits, int)
        trip = model.dither * (1 - 2 * bits)
    trip = np.broadcast_to(np.asarray(trip, float), (count,)).tolist()
    if supply is None:
        vdda = vddd = [0.0] * count
    else:
        vdda, vddd = (np.broadcast_to(np.asarray(one, float), (count,)).tolist() for one in supply)
    if seed is None:
        noise = np.zeros((2, count))
    else:
        noise = np.random.default_rng(seed).standard_normal((2, count))
        noise[0] *= model.noise_active
        noise[1] *= model.noise_correction
    noise_active, noise_correction = noise.tolist()

    paths = model.paths
    ea, ec = model.settle_active, model.settle_correction
    g = [path.ota.lookup() for path in paths]
    low = [path.ota.low for path in paths]
    high = [path.ota.high for path in paths]
    output = [0.0, 0.0] if start is None else list(start)  # OTA outputs of A and B
    decision = [0, 0]  # no decision before the first slot: the DAC rests at VCM
    y = np.empty(count, int)
    state = np.empty(count)
    for n in range(count):
        p = n & 1
        q = 1 - p
        path, other = paths[p], paths[q]

        # correction of Q with its last decision
        s_q = output[q]
        sa, sd = other.supply_correction
        right = (s_q + (1 + other.x_fixed) * g[q](s_q) - other.dac * FS_VOLTS * decision[q]
                 + sa * vdda[n] + sd * vddd[n] + noise_correction[n])
        r_q = solve(right, other.x_fixed + other.x_correction, g[q], low[q], high[q])
        r_q += ec * (s_q - r_q)
        output[q] = r_q

        # active slot of P against Q's output
        r_p = output[p]
        cross = -path.beta * r_q if p == 0 else path.beta * r_q
        sa, sd = path.supply_active
        right = (r_p + (1 + path.x_fixed) * g[p](r_p) + path.k * pol[n] * sampled[n] + cross
                 + sa * vdda[n] + sd * vddd[n] + noise_active[n])
        s_p = solve(right, path.x_fixed + path.x_active, g[p], low[p], high[p])
        s_p += ea * (r_p - s_p)
        output[p] = s_p

        ys = 1 if s_p + trip[n] >= 0 else -1
        decision[p] = ys
        y[n] = pol[n] * ys
        state[n] = s_p
    return y, state


# LINEAR LOOP: THE NOTCH
def coefficients(model, gain_slope=None):
    """Per-slot coefficients of the linearised loop, averaged over the two paths.

    s_P = a r_P + k pol x -+ beta_e r_Q and r_P = b s_P - dac ys, with g(v) = v/A
    (gain_slope = 1/A, default the slope at zero) and the settling shares.
    """
    values = []
    for path in model.paths:
        inverse = path.ota.slope(0.0) if gain_slope is None else gain_slope
        inverse = float(inverse)
        fixed = 1 + (1 + path.x_fixed) * inverse
        active = 1 + (1 + path.x_fixed + path.x_active) * inverse
        correction = 1 + (1 + path.x_fixed + path.x_correction) * inverse
        a = (1 - model.settle_active) * fixed / active + model.settle_active
        beta = (1 - model.settle_active) * path.beta / active
        b = (1 - model.settle_correction) * fixed / correction + model.settle_correction
        values.append((a, beta, b))
    return tuple(float(np.mean(column)) for column in zip(*values))


def notch_hz(model, gain_slope=None):
    """Lowest point of |NTF| on the unit circle, NTF(z) = 1 - c1 z^-1 + c2 z^-2.

    With c1 = b beta_e and c2 = a b, |NTF|^2 = ((1 + c2) u - c1)^2 + (1 - c2)^2 (1 - u^2)
    in u = cos w, whose minimum lies at u = c1 (1 + c2) / (4 c2). For c2 = 1 that is the
    zeros' angle; with a leaky integrator (c2 < 1) near fs/32 the two part.
    """
    a, beta, b = coefficients(model, gain_slope)
    c1, c2 = b * beta, a * b
    return FS_HZ / (2 * np.pi) * float(np.arccos(np.clip(c1 * (1 + c2) / (4 * c2), -1, 1)))


def swing_slope(model, code, count=4096, amplitude=0.3):
    """Mean 1/A over the outputs that a -6 dBFS tone at the code's notch visits."""
    x = amplitude * np.cos(2 * np.pi * loop.design_frequency(code) / FS_HZ * np.arange(count) + 0.3)
    _, state = run(model, x, loop.lfsr_dither(count, 1.0) > 0)
    return float(np.mean([path.ota.slope(state[256:]).mean() for path in model.paths]))


# SPECTRUM
def tone_amplitude(y, frequency, fs=FS_HZ):
    """Amplitude (FS units) at one frequency, Kaiser window as loop.sndr_db uses."""
    y = np.asarray(y, float)
    window = signal.windows.kaiser(len(y), loop.KAISER_BETA, sym=False)
    angle = 2 * np.pi * frequency / fs * np.arange(len(y))
    return float(2 * np.abs(np.sum(window * y * np.exp(-1j * angle))) / np.sum(window))


def sndr_db(y, f_tone, centre=FS_HZ / 8, band=BAND_HZ, fs=FS_HZ):
    """In-band SNDR with the band fixed at centre +- band/2 and the tone anywhere inside."""
    y = np.asarray(y, dtype=float)
    count = len(y)
    window = signal.windows.kaiser(count, loop.KAISER_BETA, sym=False)
    power = np.abs(np.fft.rfft(window * y)) ** 2
    bins = np.arange(len(power))
    in_band = np.abs(bins - centre * count / fs) <= band / 2 * count / fs
    tone_bins = np.abs(bins - f_tone * count / fs) < loop.TONE_HALF_WIDTH
    noise_bins = in_band & ~tone_bins
    if noise_bins.sum() < 8 or not (tone_bins & in_band).any():
        raise ValueError(f"record of {count} samples too short for a {band:g} Hz band, or tone outside it")
    noise = power[noise_bins].sum() * in_band.sum() / noise_bins.sum()
    return float(10 * np.log10(power[tone_bins].sum() / noise))


def aliases(frequency, fs=FS_HZ):
    """Where a tone that enters unchopped lands at the output: itself and its images
    about fs/4 and fs/2 (the output is de-chopped by pol, period 4 slots)."""
    found = []
    for shift in (0, fs / 4, fs / 2, 3 * fs / 4):
        for sign in (1, -1):
            f = (shift + sign * frequency) % fs
            found.append(min(f, fs - f))
    return sorted(set(round(f, 6) for f in found))


# FIGURES OF THE ROWS
SNDR_COUNT = 2**18
SNDR_OFFSETS_HZ = (0, 60, 120, 180, 250)
SNDR_PHASES = (0.0, 1.3)
SPUR_COUNT = 2**17
SUPPLY_VOLTS = 0.01  # 20 mVpp


def worst_sndr(model, seed=1, count=SNDR_COUNT, offsets=SNDR_OFFSETS_HZ, phases=SNDR_PHASES):
    """Lowest SNDR in fs/8 +- 2 kHz over tone offsets and phases, -6 dBFS, LFSR dither."""
    dither = loop.lfsr_dither(count, 1.0) > 0
    worst = np.inf
    for number, (offset, phase) in enumerate((o, p) for o in offsets for p in phases):
        frequency = FS_HZ / 8 + offset
        x = loop.tone_input(count, 0.5 * FS_VOLTS, frequency, phase)
        y, _ = run(model, x, dither, seed=None if seed is None else seed + number)
        worst = min(worst, sndr_db(y, frequency))
    return float(worst)


def spur_cases(code):
    f0 = loop.design_frequency(code)
    return (f0 + 1e3, FS_HZ / 4 - f0 + 1e3, FS_HZ / 4 + f0 + 1e3)


def spur_dbfs(model, code, supply_hz, which=(1, 1), seed=1, count=SPUR_COUNT):
    """Largest output line from a 20 mVpp tone on the supplies that lands in the code's band.

    The input rests at zero: the line can fall a few hundred hertz from the notch, inside
    the main lobe of a tone there. The lines are read at the supply tone's aliases inside
    f0 +- 2 kHz, so the result is the spur or, if lower, the noise floor there.
    """
    f0 = loop.design_frequency(code)
    n = np.arange(count)
    tone = SUPPLY_VOLTS * np.sin(2 * np.pi * supply_hz / FS_HZ * n)
    y, _ = run(model, np.zeros(count), loop.lfsr_dither(count, 1.0) > 0, supply=(which[0] * tone, which[1] * tone), seed=seed)
    lines = [f for f in aliases(supply_hz) if abs(f - f0) <= BAND_HZ / 2]
    if not lines:
        raise ValueError(f"a supply tone at {supply_hz:.0f} Hz never reaches the band at {f0:.0f} Hz")
    return float(20 * np.log10(max(tone_amplitude(y, f) for f in lines)))
