"""Worst SNDR of the ideal loop over tone offsets near fs/8 for two dither levels."""
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from vouch_notch import loop  # noqa: E402

COUNT = 2**18
OFFSETS_HZ = (0, 50, 100, 150, 200, 250)
PHASES = (0.0, 0.4, 0.8, 1.2)
SEEDS = (0x2A5B, 0x01D3)


def worst_sndr(amplitude, code=32):
    worst = float("inf")
    for offset, phase, seed in itertools.product(OFFSETS_HZ, PHASES, SEEDS):
        frequency = loop.FS_HZ / 8 + offset
        x = loop.tone_input(COUNT, 0.5, frequency, phase)
        bits = loop.modulate(x, code, loop.lfsr_dither(COUNT, amplitude, seed))
        worst = min(worst, loop.sndr_db(bits, frequency))
    return worst


if __name__ == "__main__":
    for amplitude in (1 / 8, 1 / 4):
        print(f"dither +-FS*{amplitude:g}: worst SNDR {worst_sndr(amplitude):.2f} dB")
