from collections import namedtuple
from pathlib import Path

import numpy as np

from . import loop

ROOT = Path(__file__).resolve().parents[1]

# ACCUMULATOR AND TEST LEVEL
PHASE_BITS = 16
TEST_LEVEL = 0.25  # 2u of the 8u input capacitor take the reference
CODES = range(loop.CODE_MAX + 1)

# CORRELATOR TIMING, IN SLOTS OF THE TEST
LEAD = 32      # output bits skipped after the test starts
RECORD = 2048  # output bits correlated
SYNC_SLOTS = 2  # the logic's TEST synchroniser; the analog samples the reference this early
MAG_BITS = 13

# WINDOW SWEEP
GAIN_ERRORS = (-0.02, 0.0, 0.02)
PRIOR_SLOTS = (64, 65)  # both slot parities at the start of the test
PRIOR_PHASES = (0.0, 1.9)
SYNC_SPREAD = (2, 3)  # TEST is asynchronous to CLK
LFSR_STATES = (0x2A5B, 0x1234, 0x7001)
WINDOW_MARGIN = 0.10  # of the code's mean magnitude, each side

SelfTest = namedtuple("SelfTest", "in_phase quadrature magnitude bits phase")


def phase_step(code):
    return int(round(loop.design_frequency(loop.clamp_code(code)) / loop.FS_HZ * 2**PHASE_BITS))


def accumulator(count, code):
    """Phase during test slots 0 .. count-1; it is held at zero until the test starts."""
    return np.arange(count, dtype=np.int64) * phase_step(code) % 2**PHASE_BITS


def chop(phase):
    return (np.asarray(phase) >> (PHASE_BITS - 1)) & 1


def test_input(phase):
    # CHOP low passes VREFP to the p side
    return TEST_LEVEL * (1 - 2 * chop(phase))


def references(phase):
    """Signs of cos and sin of the accumulator phase, as +-1."""
    phase = np.asarray(phase)
    top = (phase >> (PHASE_BITS - 1)) & 1
    second = (phase >> (PHASE_BITS - 2)) & 1
    return 1 - 2 * (top ^ second), 1 - 2 * top


def correlate(bits, phase):
    """In-phase and quadrature counts of the test's output bits.

    bits[m] and phase[m] belong to test slot m. Bit n carries the input sampled in
    slot n-1, so it is weighed by the references of phase[n - 1].
    """
    bits = np.asarray(bits)
    phase = np.asarray(phase)
    if len(bits) < LEAD + RECORD or len(phase) < LEAD + RECORD:
        raise ValueError(f"{len(bits)} bits and {len(phase)} phases: the test needs {LEAD + RECORD}")
    if not np.all(np.isin(bits, (-1, 1))):
        raise ValueError("output bits must be +-1")
    n = np.arange(LEAD, LEAD + RECORD)
    cosine, sine = references(phase[n - 1])
    in_phase = int(np.sum(bits[n] * cosine))
    quadrature = int(np.sum(bits[n] * sine))
    return in_phase, quadrature


def magnitude(in_phase, quadrature):
    return abs(in_phase) + abs(quadrature)


def run(code, gain_a=0.0, gain_b=0.0, prior_slots=0, prior_phase=0.0, lfsr_state=0x2A5B, sync_slots=SYNC_SLOTS):
    """The ideal loop through one self-test.

    Modulator slot 0 is A's first active slot and the one in which the LFSR leaves
    lfsr_state. A -6 dBFS tone near fs/8 runs for prior_slots, the analog then samples
    the unchopped reference for sync_slots, and the test starts: prior_slots = 0 and
    the default state give the run from reset with TEST high. gain_a and gain_b are the
    paths' relative input gain errors. The dither is the LFSR's, DITH low for a 1 bit.
    """
    start = prior_slots + sync_slots
    count = start + LEAD + RECORD + 16
    slot = np.arange(count)
    phase = np.zeros(count, dtype=np.int64)
    phase[start:] = accumulator(count - start, code)
    x = np.where(slot < prior_slots, loop.tone_input(count, 0.5, loop.FS_HZ / 8 + 300, prior_phase), test_input(phase))

    # Input x(n) is integrated by the path active in slot n+1
    gain = np.where((slot + 1) % 2 == 0, 1 + gain_a, 1 + gain_b)
    dither = loop.lfsr_dither(count, seed=lfsr_state)
    bits = loop.run(x * gain, code, dither).bits
    in_phase, quadrature = correlate(bits[start:], phase[start:])
    return SelfTest(in_phase, quadrature, magnitude(in_phase, quadrature), bits, phase)


def sweep(code, gains=GAIN_ERRORS, prior_slots=PRIOR_SLOTS, prior_phases=PRIOR_PHASES, lfsr_states=LFSR_STATES, sync_slots=SYNC_SPREAD):
    magnitudes = []
    for gain_a in gains:
        for gain_b in gains:
            for prior in prior_slots:
                for index, state in enumerate(lfsr_states):
                    for sync in sync_slots:
                        tone_phase = prior_phases[(index + sync) % len(prior_phases)]
                        magnitudes.append(run(code, gain_a, gain_b, prior, tone_phase, state, sync).magnitude)
    return np.array(magnitudes)


def window(magnitudes, margin=WINDOW_MARGIN):
    """Lowest and highest count a good circuit may give, widened by margin of the mean."""
    magnitudes = np.asarray(magnitudes, dtype=float)
    if magnitudes.size < 2 or not np.all(np.isfinite(magnitudes)):
        raise ValueError("a window needs at least two finite magnitudes")
    reach = margin * magnitudes.mean()
    low = max(0, int(np.floor(magnitudes.min() - reach)))
    high = min(2**MAG_BITS - 1, int(np.ceil(magnitudes.max() + reach)))
    return low, high


# GENERATED RTL
def step_rom():
    lines = [
        "// Generated by python3 -m vouch_notch.selftest from loop.design_frequency; do not edit.",
        "module vn_step_rom (",
        "  input  logic [5:0]  code,",
        "  output logic [15:0] step",
        ");",
        "",
        "  // f(code) / fs * 2^16, codes above 55 as 55",
        "  always_comb begin",
        "    case (code)",
    ]
    for code in CODES:
        lines.append(f"      6'd{code}: step = 16'd{phase_step(code)};  // {loop.design_frequency(code) / 1e3:.2f} kHz")
    lines += [
        f"      default: step = 16'd{phase_step(loop.CODE_MAX)};",
        "    endcase",
        "  end",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def window_rom(windows):
    lines = [
        "// Generated by python3 -m vouch_notch.selftest from the ideal loop's self-test counts; do not edit.",
        "module vn_window_rom (",
        "  input  logic [5:0]  code,",
        f"  output logic [{MAG_BITS - 1}:0] low,",
        f"  output logic [{MAG_BITS - 1}:0] high",
        ");",
        "",
        f"  // Ideal loop over {RECORD} bits, each path's gain off by {' or '.join(f'{g:+.0%}' if g else '0' for g in GAIN_ERRORS)}, widened by {WINDOW_MARGIN:.0%} of the mean",
        "  always_comb begin",
        "    case (code)",
    ]
    for code in CODES:
        low, high = windows[code]
        lines.append(f"      6'd{code}: begin low = {MAG_BITS}'d{low}; high = {MAG_BITS}'d{high}; end")
    low, high = windows[loop.CODE_MAX]
    lines += [
        f"      default: begin low = {MAG_BITS}'d{low}; high = {MAG_BITS}'d{high}; end",
        "    endcase",
        "  end",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def main():
    rtl = ROOT / "rtl"
    (rtl / "vn_step_rom.sv").write_text(step_rom())
    windows = {}
    for code in CODES:
        magnitudes = sweep(code)
        windows[code] = window(magnitudes)
        print(f"code {code:2d}: magnitude {magnitudes.min()} to {magnitudes.max()}, mean {magnitudes.mean():.1f}, window {windows[code][0]} to {windows[code][1]}")
    (rtl / "vn_window_rom.sv").write_text(window_rom(windows))


if __name__ == "__main__":
    main()
