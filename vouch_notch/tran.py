import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import demod, model, model_bench, rtl

ROOT = Path(__file__).resolve().parents[1]
SLOT = 125e-9
SETTLE_SLOTS = 32
RECORD_SLOTS = 512
TAIL_SLOTS = 5                # run on past the record, so that its last decisions are held
TONE_HZ = 1e6                 # exactly fs/8
TONE_VOLTS = 0.15             # per side: 0.3 V differential peak, -6 dBFS of 0.6 V
CODE = 32                     # nearest fs/8
CLOCK_DELAY = 10e-9
CLOCK_CROSSING = 0.45e-9      # CLK crosses half the supply this long after its source's edge starts
RELEASE = 3.4 * SLOT          # RSTN rises inside a slot, as a pin would
FIRST_EDGE = 5                # slot 0 starts at the second CLK edge after RSTN rises (edge 4 is the first)
TONE_PHASE_DEG = 30           # of the differential input, as the sources are written
INPUT_DELAY = 2e-9            # 1 kohm into 2 pF
SAMPLE_DELAY = 0.5e-9         # top plates open this long after the CLK edge that ends a slot


def clock_corners(stop):
    """CLK source corners in whole picoseconds, a slot a line: 0.2 ns ramps, high for half a slot."""
    period, delay, ramp = round(SLOT * 1e12), round(CLOCK_DELAY * 1e12), 200
    lines = ["0 0"]
    for start in range(delay, round(stop * 1e12) + period, period):
        lines.append(f"{start}p 0 {start + ramp}p {{vddd}} {start + period // 2}p {{vddd}} {start + period // 2 + ramp}p 0")
    return "\n+ ".join(lines)


LOGIC_DELAY = 1e-9            # a register's output moves this long after the CLK edge
# the RTL registers CHOP on the falling CLK edge, where neither path closes a sample
PIN_DELAY = {"CHOP": SLOT / 2 + LOGIC_DELAY}


def edge_levels(levels, delay=LOGIC_DELAY):
    """PWL corners of a logic pin that takes levels[k] after CLK edge k, in whole picoseconds."""
    period, delay, ramp = round(SLOT * 1e12), round((CLOCK_DELAY + delay) * 1e12), 200
    levels = [int(level) for level in levels]
    lines = [f"0 {{{'vddd' if levels[0] else 0}}}"]
    for edge, (before, after) in enumerate(zip(levels, levels[1:]), 1):
        if after != before:
            start = delay + edge * period
            lines.append(f"{start}p {{{'vddd' if before else 0}}} {start + ramp}p {{{'vddd' if after else 0}}}")
    return "\n+ ".join(lines)


def pin_source(pin, levels):
    """A logic pin through the 50 ohm of its driver: static, or a level a CLK edge."""
    if np.ndim(levels) == 0:
        source = f"{{{'vddd' if levels else 0}}}"
    else:
        source = f"pwl({edge_levels(levels, PIN_DELAY.get(pin, LOGIC_DELAY))})"
    return f"V{pin} {pin}_s 0 {source}\nR{pin} {pin}_s {pin} 50"


# The supplies and references through their sources' resistance, and the modulator with its
# output loads, as every whole-circuit deck has them (also vouch_notch/ota_loop.py)
SUPPLIES = """* SUPPLIES AND REFERENCES
VDDA VDDA_s 0 {vdd}
RDDA VDDA_s VDDA 1
VDDD VDDD_s 0 {vddd}
RDDD VDDD_s VDDD 1
RSS VSS 0 1
VCM VCM_s 0 0.55
RCM VCM_s VCM 50
VRP VREFP_s 0 0.85
RRP VREFP_s VREFP 50
VRN VREFN_s 0 0.25
RRN VREFN_s VREFN 50
IB 0 IBIAS 10u
RB IBIAS 0 1meg"""
DUT = """XDUT VDDA VDDD VSS INP INN VREFP VREFN VCM IBIAS CLK RSTN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ TEST CHOP DITHA DITHB DOUTA DOUTB vouch_notch
CLA DOUTA 0 5f
CLB DOUTB 0 5f"""


def deck(header, netlist, output, stop, code=CODE, tone=True, pins=None, title="tone at fs/8"):
    """The whole circuit from reset; pins gives TEST, CHOP, DITHA and DITHB (static levels or a
    level a CLK edge), all low where not given."""
    pins = {"TEST": 0, "CHOP": 0, "DITHA": 0, "DITHB": 0, **(pins or {})}
    code_bits = "\n".join(pin_source(f"CODE{bit}", code >> bit & 1) for bit in range(6))
    logic = "\n".join(pin_source(pin, pins[pin]) for pin in ("TEST", "CHOP", "DITHA", "DITHB"))
    amplitude = TONE_VOLTS if tone else 0
    return f"""* vouch-notch whole modulator, {title}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/vouch_notch.spice"

* The kit's PSP has no voltage limiting, so a Newton step across a fast edge can give a
* NaN that ends the run. A charge tolerance ten times below the default keeps the steps
* short where small digital nodes switch, and costs nothing between edges.
* The 1 Gohm shunt leaks about 0.55 nA from a 0.55 V node, 34 uV a slot on C_F
.option method=trap reltol=1e-3 chgtol=1e-15 rshunt=1e9 klu

{SUPPLIES}

* CLOCK, RESET AND STATIC PINS
* 0.2 ns steps through 50 ohm into 2 pF of pad give about 0.3 ns edges. Every corner is
* written out: a repeating pulse places some of its breakpoints a rounding error away
* from its own edges, and the run then stops there with "timestep too small"
VCLK CLK_s 0 pwl({clock_corners(stop)})
RCLK CLK_s CLK 50
CCLK CLK 0 2p
VRST RSTN_s 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {{vddd}})
RRST RSTN_s RSTN 50
{code_bits}
{logic}

* INPUT TONE
VIP INP_s 0 sin(0.55 {amplitude} {TONE_HZ} 0 0 {TONE_PHASE_DEG})
RIP INP_s INP 1k
CIP INP 0 2p
VIN INN_s 0 sin(0.55 {amplitude} {TONE_HZ} 0 0 {TONE_PHASE_DEG + 180})
RIN INN_s INN 1k
CIN INN 0 2p

{DUT}

.control
set num_threads=1
save v(douta) v(doutb) v(xdut.ph2) i(vdda) i(vddd) v(vdda_s) v(vddd_s)
tran 2n {stop:.6e} 0 5n
wrdata {output} v(douta) v(doutb) v(xdut.ph2) i(vdda) i(vddd) v(vdda_s) v(vddd_s)
rusage all
quit
.endc
.end
"""


def iterations_per_clock(log, clocks):
    """Newton iterations of the transient a clock, from the log's rusage."""
    found = re.findall(r"^\s*Transient iterations\s*=\s*(\d+)", log, re.M)
    if len(found) != 1:
        raise ValueError(f"the log has {len(found)} lines of transient iterations, expected 1")
    return int(found[0]) / clocks


def stops(log):
    """Lines of an ngspice log that show the run did not finish as it should."""
    return [line for line in log.splitlines()
            if "aborted" in line or "timestep too small" in line.lower() or line.startswith("Error")]


def check_complete(time_axis, stop):
    if time_axis[-1] < stop * 0.999:
        raise ValueError(f"the transient stopped at {time_axis[-1]:.4g} s of {stop:.4g} s")


def mean_power_mw(time_axis, start, end, supplies):
    """Mean power drawn from the supplies between start and end, in mW.

    supplies holds (source volts, source current) pairs; ngspice counts a source's
    current positive into its + node, so a supply that delivers power reads negative.
    """
    window = (time_axis >= start) & (time_axis <= end)
    span = time_axis[window]
    if len(span) < 2 or span[-1] - span[0] < 0.99 * (end - start):
        raise ValueError(f"the record does not cover {start:.4g} s to {end:.4g} s")
    power = -sum(volts * current for volts, current in supplies)
    mean = np.trapezoid(power[window], span) / (span[-1] - span[0]) * 1e3
    if mean <= 0:
        raise ValueError(f"mean supply power {mean:.4g} mW is not positive: a supply's current has the wrong sign")
    return float(mean)


def first_slot(time_axis, phase2, supply):
    """Start of slot 0: one period before the CLK edge that precedes the first rise of PH2."""
    high = np.flatnonzero(phase2 > supply / 2)
    if not len(high):
        raise RuntimeError("PH2 never rose: the phase generator did not leave reset")
    rise = time_axis[high[0]]
    edges = CLOCK_DELAY + CLOCK_CROSSING + SLOT * np.arange(int(rise / SLOT) + 2)
    return edges[edges < rise][-1] - SLOT


def shared_first_slot(time_axis, phase2, supply):
    """Slot 0 of the phase generator, which must be the logic's slot 0 as well."""
    slot0 = first_slot(time_axis, phase2, supply)
    logic = CLOCK_DELAY + CLOCK_CROSSING + FIRST_EDGE * SLOT
    if abs(slot0 - logic) > 0.5 * SLOT:
        raise ValueError(f"the phase generator left reset at {slot0:.4g} s, the logic at {logic:.4g} s")
    return slot0


def slot_levels(levels):
    """A pin's level after each CLK edge from the RTL's level in each slot after reset: the
    registers hold slot 0's value through reset."""
    levels = np.asarray(levels, int)
    return np.concatenate((np.full(FIRST_EDGE, levels[0]), levels))


def deciding_dither(dith_a, dith_b):
    """DITH of the path that decides at the end of each slot: A in even slots, B in odd."""
    slots = np.arange(len(dith_a))
    return np.where(slots % 2 == 0, dith_a, dith_b)


def model_stream(one, slot0, count, dither_bits=None):
    """The model's bits on the run's stimulus: x[m] is the input that the sampler holds
    when the edge ending slot m opens the top plates."""
    edges = slot0 + (np.arange(count) + 1) * SLOT + SAMPLE_DELAY - INPUT_DELAY
    x = 2 * TONE_VOLTS * np.sin(2 * np.pi * TONE_HZ * edges + np.radians(TONE_PHASE_DEG))
    y, _ = model.run(one, x, dither_bits)
    return y


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    slots = SETTLE_SLOTS + RECORD_SLOTS + 1
    stop = RELEASE + (slots + TAIL_SLOTS) * SLOT
    output = folder / "tran.data"
    # DITHA and DITHB as the RTL drives them, slot 0 its first slot after reset
    dith_a, dith_b = rtl.dither_bits(slots + TAIL_SLOTS, folder=folder / "rtl")
    pins = {"DITHA": slot_levels(dith_a), "DITHB": slot_levels(dith_b)}
    (folder / "tran.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], output, stop, pins=pins))

    start = time.monotonic()
    with open(folder / "tran.log", "w") as log_file:
        done = subprocess.run(["ngspice", "-b", "tran.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    log = (folder / "tran.log").read_text(errors="replace")
    aborted = stops(log)
    if done.returncode != 0 or aborted or not output.is_file():
        sys.exit(f"ngspice failed (exit {done.returncode}) {aborted[:2]}; see {folder / 'tran.log'}")

    time_axis, (douta, doutb, phase2, current_a, current_d, volts_a, volts_d) = demod.read_wrdata(output, 7)
    check_complete(time_axis, stop)
    slot0 = shared_first_slot(time_axis, phase2, vddd)
    bits_a = demod.slot_bits(time_axis, douta, slot0, count=slots, threshold=vddd / 2, supply=vddd)
    bits_b = demod.slot_bits(time_axis, doutb, slot0, count=slots, threshold=vddd / 2, supply=vddd)
    # the RTL interleaves the comparators' bits as the chip does
    merged = rtl.interleave(bits_a, bits_b, folder=folder / "rtl")
    mismatches = int(np.sum(merged != demod.interleave(bits_a, bits_b)))
    stream = merged[SETTLE_SLOTS:SETTLE_SLOTS + RECORD_SLOTS]
    amplitude, phase = demod.tone(stream, TONE_HZ * SLOT)

    power_mw = mean_power_mw(time_axis, slot0 + SETTLE_SLOTS * SLOT, slot0 + (SETTLE_SLOTS + RECORD_SLOTS) * SLOT,
                             ((volts_a, current_a), (volts_d, current_d)))

    np.savetxt(folder / "bits.txt", stream, fmt="%d")

    # the model on the same stimulus, from block runs at this corner
    try:
        models, _ = model_bench.measure(folder / "model", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                        (CODE,), float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"model block run failed: {error}")
    dither = deciding_dither(dith_a, dith_b)[:slots - 1]
    expected = model_stream(models[CODE], slot0, slots - 1, dither)[SETTLE_SLOTS:SETTLE_SLOTS + RECORD_SLOTS]
    amplitude_model, _ = demod.tone(expected, TONE_HZ * SLOT)
    np.savetxt(folder / "model_bits.txt", expected, fmt="%d")

    print(f"tone_dbfs = {demod.dbfs(amplitude):.4f}")
    print(f"tone_model_dbfs = {demod.dbfs(amplitude_model):.4f}")
    print(f"tone_err_db = {abs(demod.dbfs(amplitude) - demod.dbfs(amplitude_model)):.4f}")
    print(f"bits_equal_pct = {100 * np.mean(expected == stream):.1f}")
    print(f"interleave_mismatches = {mismatches}")
    print(f"tone_phase_deg = {np.degrees(phase):.2f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"tran_seconds = {seconds:.0f}")
    print(f"newton_per_clock = {iterations_per_clock(log, stop / SLOT):.0f}")


if __name__ == "__main__":
    main()
