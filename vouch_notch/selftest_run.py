import os
import resource
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import demod, rtl, selftest, tran
from .logic_bench import DONE_SLOT

CODE = 0
DONE_AT = selftest.SYNC_SLOTS + DONE_SLOT  # slot after reset in which DONE rises with TEST high from reset
SLOTS = DONE_AT + 5                         # slots read from the run
EXTRA_SLOTS = 5                             # the run goes on this far past the last slot read
SMOKE_VARIABLE = "SELFTEST_SLOTS"
SMOKE_MINIMUM = 8
MAG_LIMIT = 2**selftest.MAG_BITS

Result = namedtuple("Result", "done passed mag low high slot")


# SLOT COUNT
def slot_count(setting):
    """Slots to read: SLOTS, or a smaller count for a smoke run, in which DONE cannot come."""
    if setting is None:
        return SLOTS
    try:
        count = int(setting)
    except ValueError:
        raise ValueError(f"{SMOKE_VARIABLE}={setting!r} is not a slot count") from None
    if not SMOKE_MINIMUM <= count <= SLOTS:
        raise ValueError(f"{SMOKE_VARIABLE}={count}: a run reads {SMOKE_MINIMUM} to {SLOTS} slots")
    return count


# LOGIC PINS
def test_inputs(douta, doutb):
    """Inputs of vn_logic with TEST high from reset at the run's code."""
    count = len(douta)
    return {"test": np.ones(count, dtype=int), "code_in": np.full(count, CODE), "douta": douta, "doutb": doutb}


def levels(record, name, count):
    """One logic output of the RTL a slot, checked for length and levels."""
    if name not in record:
        raise ValueError(f"the RTL record has no {name}")
    values = np.asarray(record[name])
    if values.shape != (count,):
        raise ValueError(f"the RTL record holds {values.shape} values of {name} for {count} slots")
    if not np.all(np.isin(values, (0, 1))):
        raise ValueError(f"{name} holds a level other than 0 and 1")
    return values.astype(int)


def chop_source(chop):
    """CHOP through its driver's 50 ohm, from its level in each slot after reset."""
    return tran.pin_source("CHOP", tran.slot_levels(chop))


def deck(header, netlist, output, stop, chop, dith_a, dith_b):
    pins = {"TEST": 1, "CHOP": tran.slot_levels(chop), "DITHA": tran.slot_levels(dith_a), "DITHB": tran.slot_levels(dith_b)}
    return tran.deck(header, netlist, output, stop, code=CODE, tone=False, pins=pins, title=f"self-test at code {CODE}")


# RESULT
def result(record, count):
    """DONE, PASS, MAG and the window at the first slot of DONE; they must then hold."""
    done = levels(record, "done", count)
    passed = levels(record, "pass", count)
    values = {}
    for name in ("mag", "low", "high"):
        if name not in record or np.shape(record[name]) != (count,):
            raise ValueError(f"the RTL record has no {count} values of {name}")
        values[name] = np.asarray(record[name])
        if np.any((values[name] < 0) | (values[name] >= MAG_LIMIT)):
            raise ValueError(f"{name} leaves 0 to {MAG_LIMIT - 1}")

    if not done.any():
        return Result(False, False, None, int(values["low"][-1]), int(values["high"][-1]), None)
    slot = int(np.argmax(done))
    after = slice(slot, count)
    if not done[after].all():
        raise ValueError(f"DONE rose in slot {slot} and fell again")
    for name, column in (("pass", passed), *values.items()):
        if np.any(column[after] != column[slot]):
            raise ValueError(f"{name} moved after DONE rose in slot {slot}")
    passed = bool(passed[slot])
    if passed != bool(values["low"][slot] <= values["mag"][slot] <= values["high"][slot]):
        raise ValueError(f"PASS {int(passed)} disagrees with MAG {values['mag'][slot]} and its window")
    return Result(True, passed, int(values["mag"][slot]), int(values["low"][slot]), int(values["high"][slot]), slot)


def correlation(stream, phase):
    """In-phase and quadrature counts of the Python correlator on the RTL's phases, for
    output bits y(n) of slot n."""
    start = selftest.SYNC_SLOTS
    return selftest.correlate(stream[start:], phase[start:len(stream)])


# RUN
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    slots = slot_count(os.environ.get(SMOKE_VARIABLE))
    played = slots + EXTRA_SLOTS
    stop = tran.RELEASE + played * tran.SLOT
    output = folder / "selftest.data"

    # CHOP, DITHA and DITHB as the RTL drives them, slot 0 its first slot after reset
    zeros = np.zeros(played, dtype=int)
    drive = rtl.play(test_inputs(zeros, zeros), folder=folder / "rtl", name="drive").record
    chop, dith_a, dith_b = (levels(drive, name, played) for name in ("chop", "dith_a", "dith_b"))
    (folder / "selftest.sp").write_text(deck(header, netlist, output, stop, chop, dith_a, dith_b))

    start = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "selftest.log", "w") as log_file:
        done = subprocess.run(["ngspice", "-b", "selftest.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu_after.ru_utime + cpu_after.ru_stime - cpu_before.ru_utime - cpu_before.ru_stime
    log = (folder / "selftest.log").read_text(errors="replace")
    aborted = tran.stops(log)
    if done.returncode != 0 or aborted or not output.is_file():
        sys.exit(f"ngspice failed (exit {done.returncode}) {aborted[:2]}; see {folder / 'selftest.log'}")

    time_axis, vectors = demod.read_wrdata(output, 7)
    douta, doutb, phase2 = vectors[:3]
    tran.check_complete(time_axis, stop)
    slot0 = tran.shared_first_slot(time_axis, phase2, vddd)
    bits_a = demod.slot_bits(time_axis, douta, slot0, count=slots, threshold=vddd / 2, supply=vddd)
    bits_b = demod.slot_bits(time_axis, doutb, slot0, count=slots, threshold=vddd / 2, supply=vddd)
    stream = demod.interleave(bits_a, bits_b)
    np.savetxt(folder / "bits.txt", stream, fmt="%d")

    # the transistors' bits through the RTL
    record = rtl.play(test_inputs(bits_a, bits_b), folder=folder / "rtl", name="selftest").record
    if not np.array_equal(levels(record, "chop", slots), chop[:slots]):
        sys.exit("the RTL's CHOP differs between the run's stimulus and its playback")
    outcome = result(record, slots)
    model = selftest.run(CODE)

    print(f"selftest_done = {int(outcome.done)}")
    print(f"selftest_low = {outcome.low}")
    print(f"selftest_high = {outcome.high}")
    print(f"selftest_model_mag = {model.magnitude}")
    print(f"slots_read = {slots}")
    print(f"tran_seconds = {seconds:.0f}")
    print(f"cpu_seconds = {cpu:.0f}")
    print(f"newton_per_clock = {tran.iterations_per_clock(log, stop / tran.SLOT):.0f}")
    if not outcome.done:
        sys.exit(f"DONE never came in {slots} slots (it comes in slot {DONE_AT})")
    print(f"selftest_pass = {int(outcome.passed)}")
    print(f"selftest_mag = {outcome.mag}")
    print(f"selftest_python_mag = {selftest.magnitude(*correlation(stream, record['phase']))}")
    print(f"done_slot = {outcome.slot}")


if __name__ == "__main__":
    try:
        main()
    except (rtl.SimulationError, ValueError, RuntimeError) as error:
        sys.exit(f"self-test run: {error}")
