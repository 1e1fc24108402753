"""Datasheet curves from the model bench's saved runs: python3 -m vouch_notch.plots OUT RUN.json ..."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import signal  # noqa: E402

from . import loop, model, model_bench  # noqa: E402

SIZE = (6.4, 3.6)
COUNT = 2**18


def spectrum(record, path):
    one = model_bench.build(record["blocks"], (32,))[32]
    x = loop.tone_input(COUNT, 0.5 * model.FS_VOLTS, model.FS_HZ / 8)
    y, _ = model.run(one, x, loop.lfsr_dither(COUNT, 1.0) > 0, seed=model_bench.NOISE_SEED)
    window = signal.windows.kaiser(COUNT, loop.KAISER_BETA, sym=False)
    power = np.abs(np.fft.rfft(window * y)) ** 2
    # full-scale sine: amplitude 1 gives (sum(window)/2)^2 at its bin
    dbfs = 10 * np.log10(power / (np.sum(window) / 2) ** 2 + 1e-30)
    frequency = np.fft.rfftfreq(COUNT, 1 / model.FS_HZ)
    sndr = model.sndr_db(y, model.FS_HZ / 8)

    figure, (whole, band) = plt.subplots(1, 2, figsize=SIZE)
    whole.plot(frequency / 1e6, dbfs, linewidth=0.4)
    whole.set_xlabel("frequency, MHz")
    whole.set_ylabel("dBFS")
    whole.set_ylim(-160, 5)
    near = np.abs(frequency - model.FS_HZ / 8) < 20e3
    band.plot((frequency[near] - model.FS_HZ / 8) / 1e3, dbfs[near], linewidth=0.6)
    band.axvspan(-2, 2, alpha=0.15)
    band.set_xlabel("offset from fs/8, kHz")
    band.set_ylim(-160, 5)
    band.set_title(f"SNDR {sndr:.1f} dB in 4 kHz", fontsize=9)
    figure.suptitle(f"model, {record['corner']}: -6 dBFS at fs/8, code 32", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def notch(records, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for record in records:
        errors = record["notch_error_hz"]
        codes = sorted(errors)
        axes.plot(codes, [errors[code] / 1e3 for code in codes], marker=".", linewidth=0.8, label=record["corner"])
    axes.axhline(5, color="k", linewidth=0.6, linestyle="--")
    axes.axhline(-5, color="k", linewidth=0.6, linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("notch - design frequency, kHz")
    axes.set_title("model with extracted ratios, every valid code", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def sndr_level(record, path, levels=np.arange(-80, 1, 5)):
    one = model_bench.build(record["blocks"], (32,))[32]
    dither = loop.lfsr_dither(COUNT, 1.0) > 0
    frequency = model.FS_HZ / 8 + 120
    values = []
    for level in levels:
        x = loop.tone_input(COUNT, 10 ** (level / 20) * model.FS_VOLTS, frequency)
        y, _ = model.run(one, x, dither, seed=model_bench.NOISE_SEED)
        values.append(model.sndr_db(y, frequency))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, values, marker=".")
    axes.axhline(70, color="k", linewidth=0.6, linestyle="--")
    axes.set_xlabel("input, dBFS (fs/8 + 120 Hz)")
    axes.set_ylabel("SNDR in fs/8 +- 2 kHz, dB")
    axes.set_title(f"model, {record['corner']}, code 32", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return dict(zip(levels.tolist(), values))


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: python3 -m vouch_notch.plots OUT_FOLDER RUN.json [RUN.json ...] (the first at tt)")
    folder = Path(sys.argv[1])
    records = [model_bench.load(path) for path in sys.argv[2:]]
    typical = next((record for record in records if record["corner"] == "tt"), None)
    if typical is None:
        sys.exit("no run at tt among the records")
    spectrum(typical, folder / "model_spectrum.png")
    notch(records, folder / "model_notch.png")
    for level, value in sndr_level(typical, folder / "model_sndr_level.png").items():
        print(f"sndr_db at {level} dBFS = {value:.2f}")


if __name__ == "__main__":
    main()
