import os
import subprocess
import tempfile
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import demod

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
PLAYER = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"

UNCHECKED = -1
INPUTS = ("test", "code_in", "douta", "doutb")
CHECKED = ("code", "dith_a", "dith_b", "dout", "chop", "phase", "done", "pass", "mag", "low", "high")
RECORDED = ("slot",) + CHECKED

Play = namedtuple("Play", "failures record log")


class SimulationError(RuntimeError):
    pass


def compile_bench(bench, top, folder):
    """Icarus image of the RTL with one bench."""
    image = Path(folder) / f"{top}.vvp"
    done = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, RTL), str(bench)],
        capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog failed on {bench.name} (exit {done.returncode}): {done.stderr.strip()[:2000]}")
    return image


def run_image(image, *arguments):
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise SimulationError(f"vvp {image.name} failed (exit {done.returncode}): {log.strip()[-2000:]}")
    return log


def figure(log, name):
    """The integer printed as 'name = N', exactly once."""
    values = [line.split("=", 1)[1].strip() for line in log.splitlines() if line.split("=", 1)[0].strip() == name]
    if len(values) != 1:
        raise SimulationError(f"the bench printed {name} {len(values)} times")
    try:
        return int(values[0])
    except ValueError:
        raise SimulationError(f"{name} = {values[0]!r} is not an integer") from None


# VECTORS
def write_vectors(path, inputs, expected=None):
    """One line a slot: the four inputs, then the expected outputs (-1 unchecked)."""
    columns = [np.asarray(inputs[name], dtype=np.int64) for name in INPUTS]
    count = len(columns[0])
    if count < 1 or any(len(column) != count for column in columns):
        raise ValueError("every input needs one value a slot")
    expected = expected or {}
    unknown = set(expected) - set(CHECKED)
    if unknown:
        raise ValueError(f"no such output: {sorted(unknown)}")
    for name in expected:
        if len(expected[name]) != count:
            raise ValueError(f"{name}: {len(expected[name])} values for {count} slots")
    columns += [np.asarray(expected.get(name, np.full(count, UNCHECKED)), dtype=np.int64) for name in CHECKED]
    table = np.column_stack(columns)
    with open(path, "w") as file:
        file.write(f"slots {count}\n")
        np.savetxt(file, table, fmt="%d")


def read_record(path, count):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines()):
        words = line.split()
        if len(words) != len(RECORDED):
            raise SimulationError(f"{path}: line {number + 1} has {len(words)} fields")
        try:
            rows.append([int(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}: line {number + 1} holds an unknown level: {line!r}") from None
    if len(rows) != count:
        raise SimulationError(f"{path}: {len(rows)} slots recorded of {count}")
    table = np.array(rows, dtype=np.int64)
    if not np.array_equal(table[:, 0], np.arange(count)):
        raise SimulationError(f"{path}: slots out of order")
    return {name: table[:, index] for index, name in enumerate(RECORDED)}


def play(inputs, expected=None, folder=None, name="play"):
    """Runs the slots through vn_logic; returns the failed checks and what each slot showed."""
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        vectors = folder / f"{name}.vectors"
        record = folder / f"{name}.record"
        write_vectors(vectors, inputs, expected)
        image = compile_bench(PLAYER, "logic_tb", folder)
        log = run_image(image, f"+vectors={vectors}", f"+record={record}")
        count = len(inputs["test"])
        if figure(log, "slots") != count:
            raise SimulationError(f"the bench played {figure(log, 'slots')} slots of {count}")
        return Play(figure(log, "failures"), read_record(record, count), log)


def reset_run(folder=None):
    """Outputs found unknown after reset in the reset bench."""
    with tempfile.TemporaryDirectory() as scratch:
        image = compile_bench(RESET_BENCH, "logic_reset_tb", Path(folder or scratch))
        log = run_image(image)
        return figure(log, "unknown_outputs"), figure(log, "reset_checks"), log


# SLOT LEVELS OF THE PATHS
def path_levels(bits):
    """DOUTA and DOUTB a slot, as the comparators hold them, for the stream y(n) = +-1.

    Returns len(bits) + 1 slots: a path's decision of slot n stands in slots n+1 and n+2.
    Levels before a path's first decision are 0.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 1 or not np.all(np.isin(bits, (-1, 1))):
        raise ValueError("bits must be a stream of +-1")
    count = len(bits) + 1
    levels = np.zeros((2, count), dtype=int)
    for n, value in enumerate(bits):
        levels[n % 2, n + 1:n + 3] = (value + 1) // 2
    return levels[0], levels[1]


# GLUE FOR THE WHOLE-CIRCUIT RUN
def dither_bits(count, folder=None):
    """DITHA and DITHB in each of count slots after reset, from the RTL."""
    if count < 1:
        raise ValueError("at least one slot")
    zeros = np.zeros(count, dtype=int)
    result = play({"test": zeros, "code_in": zeros, "douta": zeros, "doutb": zeros}, folder=folder, name="dither")
    return result.record["dith_a"], result.record["dith_b"]


def interleave(douta, doutb, folder=None):
    """The RTL's DOUT stream, +-1, for DOUTA and DOUTB slot levels as demod.slot_bits gives them.

    Level m belongs to slot m after reset; y(n), n = 0 .. count-2, leaves the RTL in slot n+2.
    """
    douta, doutb = demod.path_levels(douta, doutb)
    count = len(douta)
    zeros = np.zeros(count + 1, dtype=int)
    inputs = {"test": zeros, "code_in": zeros, "douta": np.append(douta, douta[-1]), "doutb": np.append(doutb, doutb[-1])}
    result = play(inputs, folder=folder, name="interleave")
    return 2 * result.record["dout"][2:] - 1


def build_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder
