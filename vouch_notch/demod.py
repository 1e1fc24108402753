from pathlib import Path

import numpy as np
from scipy import signal

SLOT_SECONDS = 125e-9
UNDECIDED = 0.1  # fraction of the supply either side of the threshold


# NGSPICE WRDATA
def read_wrdata(path, columns):
    """Time and values from an ngspice wrdata file.

    Each saved vector takes a pair of columns (time, value); wr_singlescale is not
    supported. A single header line (wr_vecnames) is allowed. columns is the number of
    vectors, or their names, which must then match a header if there is one.
    """
    names = [columns] if isinstance(columns, str) else columns
    count = names if isinstance(names, int) else len(names)
    if count < 1:
        raise ValueError(f"{columns!r}: at least one vector")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if lines and not _numeric(lines[0].split()[0]):
        header = [word.lower() for word in lines.pop(0).split()]
        if len(header) != 2 * count or header[0::2] != ["time"] * count or any(map(_numeric, header)):
            raise ValueError(f"{path}: header {header} is not {count} pairs of time and a vector")
        if not isinstance(names, int) and header[1::2] != [name.lower() for name in names]:
            raise ValueError(f"{path}: header {header} does not name {list(names)}")
    if not lines:
        raise ValueError(f"{path}: no data")

    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 2 * count:
            raise ValueError(f"{path}: data line {number} has {len(words)} columns, expected {2 * count}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}: data line {number} is not numeric: {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: time columns differ between vectors")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return time, tuple(data[:, 2 * index + 1] for index in range(count))


def _numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# SLOTS
def slot_bits(time, volts, first_edge, count, threshold, supply, period=SLOT_SECONDS, at=0.8):
    """Logic level of a node at first_edge + (m + at) * period, m = 0 .. count-1."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    sample = first_edge + (np.arange(count) + at) * period
    if count < 1 or sample[0] < time[0] or sample[-1] > time[-1]:
        raise ValueError(f"slots {sample[0]:.4g} s to {sample[-1]:.4g} s outside record {time[0]:.4g} s to {time[-1]:.4g} s")
    level = np.interp(sample, time, volts)
    undecided = np.flatnonzero(np.abs(level - threshold) < UNDECIDED * supply)
    if undecided.size:
        slot = undecided[0]
        raise ValueError(f"slot {slot}: {level[slot]:.3f} V is undecided around {threshold:.3f} V ({undecided.size} such slots)")
    return (level > threshold).astype(int)


def path_levels(douta, doutb):
    """DOUTA and DOUTB slot levels as arrays, checked: equal lengths of two or more, 0 and 1 only."""
    douta = np.asarray(douta)
    doutb = np.asarray(doutb)
    if douta.shape != doutb.shape or douta.ndim != 1 or len(douta) < 2:
        raise ValueError(f"DOUTA and DOUTB slot counts differ or are too short: {douta.shape}, {doutb.shape}")
    if not np.all(np.isin(douta, (0, 1)) & np.isin(doutb, (0, 1))):
        raise ValueError("DOUTA and DOUTB must hold logic levels 0 and 1")
    return douta, doutb


def interleave(douta, doutb):
    """Output stream y(n) = +-1, n = 0 .. count-2, slot 0 being A's first active slot.

    A decides its even slot n at the start of slot n+1 and holds it on DOUTA through
    slots n+1 and n+2, B likewise for odd n on DOUTB, so y(n) is read in slot n+1.
    """
    douta, doutb = path_levels(douta, doutb)
    n = np.arange(len(douta) - 1)
    held = np.where(n % 2 == 0, douta[n + 1], doutb[n + 1])
    return 2 * held - 1


# TONE
def tone(y, cycles_per_sample, window="hann"):
    """Amplitude (FS units) and phase (rad) such that y(n) = A cos(2 pi f n + phase) + ...

    Quadrature correlation over the whole record, divided by half the window's sum.
    The Hann window keeps the shaped noise far from the tone out of the estimate.
    Over 512 slots at fs/8 it scatters 0.01 dB rms in the ideal loop, a rectangular
    window 0.05 dB.
    """
    y = np.asarray(y, dtype=float)
    count = len(y)
    if count < 16:
        raise ValueError(f"{count} samples are too few for a tone")
    weight = signal.windows.get_window(window, count, fftbins=True)
    angle = 2 * np.pi * cycles_per_sample * np.arange(count)
    in_phase = np.sum(weight * y * np.cos(angle))
    quadrature = np.sum(weight * y * np.sin(angle))
    gain = np.sum(weight) / 2
    return float(np.hypot(in_phase, quadrature) / gain), float(np.arctan2(-quadrature, in_phase))


def dbfs(amplitude):
    return 20 * np.log10(amplitude)
