import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import demod

# SLOT TIMING
# Edges after the slot's CLK edge, from the tt column of the phase table in doc/design.md
SLOT = 125e-9
FIRST_SLOT = 20e-9            # slot 0 starts here; t = 0 lies in slot -1, where B is active
TOPS_OPEN = 0.47e-9
BOTTOMS_OPEN = 2.19e-9
TOPS_CLOSE = 3.88e-9
BOTTOMS_CLOSE = 5.69e-9
PHASE_EDGE = 0.3e-9
PIN_EDGE = 1e-9
CHANGE = 60e-9                # static pins move, X and OUT step
READ_START = 3e-9             # every switch of the ending slot open, none of the new one closed
READ_BEFORE = 58e-9
READ_AFTER = 122e-9

# LEVELS
VCM = 0.55
VREFP = 0.85
VREFN = 0.25
INPUT_STEP = 0.2              # per side, either sign
OTHER_STEP = 0.2              # per side, either sign
OUT_STEP = 0.05               # per side, P up and N down
X_STEP = 0.005                # per side, P up and N down
CHARGE_SCALE = 1e-12          # farads of the charge meters: 1 V is 1 pC

PATHS = ("A", "B")
SIDES = ("p", "n")
LEAD_PAIRS = 1
CODES = range(56)
MISMATCH_CODES = (0, 32, 55)


@dataclass
class PathCharges:
    c_f: float
    k: float
    dac: float
    beta: dict = field(default_factory=dict)
    load_active: dict = field(default_factory=dict)
    load_correction: float = math.nan


@dataclass(frozen=True)
class Pair:
    """One correction slot and the active slot after it, as one path sees them."""
    role: str                 # lead, feedback, input, code
    input: int = 0            # sign of the differential input sampled in the correction slot
    pol: int = 1
    ys: int = 1
    code: int = 0
    other: int = 0            # sign of the other path's output in the active slot
    out: int = 0              # OUT after the active slot's pin changes: 1 up, 0 at VCM


def plan(codes):
    """Pairs of one path: lead-in, OUT up and back for C_F, the input and reference pairs
    at either pol, then each code with the other path's output up and down."""
    codes = list(codes)
    if not codes or any(code not in CODES for code in codes) or len(set(codes)) != len(codes):
        raise ValueError(f"codes {codes}: distinct values from 0 to 55")
    pairs = [Pair("lead")] * LEAD_PAIRS + [Pair("feedback", out=1), Pair("feedback", out=0)]
    for pol in (1, 0):
        pairs += [Pair("input", input=1, pol=pol, ys=1), Pair("input", input=-1, pol=pol, ys=0)]
    for code in codes:
        pairs += [Pair("code", code=code, other=1), Pair("code", code=code, other=-1)]
    return pairs


def slot_start(slot):
    return FIRST_SLOT + slot * SLOT


def pair_slots(path, index):
    """Global slots (correction, active) of a path's pair: A is active in even slots."""
    active = 2 * index + (0 if path == "A" else 1)
    return active - 1, active


def stop_time(pairs):
    return slot_start(pair_slots("B", len(pairs) - 1)[1] + 1) + READ_START + 2e-9


# STIMULUS
def corners(initial, changes, edge=PIN_EDGE):
    """PWL corners in whole picoseconds: a level that moves to each (time, value) with a ramp."""
    points = [(0, initial)]
    level = initial
    for time, value in changes:
        if value == level:
            continue
        start = round(time * 1e12)
        if start <= points[-1][0]:
            raise ValueError(f"change at {time:.4g} s does not follow the previous corner")
        points += [(start, level), (start + round(edge * 1e12), value)]
        level = value
    return " ".join(f"{time}p {value:.6g}" for time, value in points)


def phase_corners(parity, last_slot, member):
    """The early or late member of a phase pair, high in the slots of one parity (0: PH1, 1: PH2)."""
    close, open_ = (TOPS_CLOSE, TOPS_OPEN) if member == "early" else (BOTTOMS_CLOSE, BOTTOMS_OPEN)
    changes = []
    initial = 0.0
    for slot in range(-1, last_slot + 1):
        if slot % 2 != parity:
            continue
        if slot == -1:
            initial = 1.0
        else:
            changes.append((slot_start(slot) + close - PHASE_EDGE / 2, 1.0))
        changes.append((slot_start(slot + 1) + open_ - PHASE_EDGE / 2, 0.0))
    return corners(initial, changes, PHASE_EDGE)


def path_waveforms(path, pairs):
    """Per-side source levels of one path, as PWL corner strings keyed by source name."""
    changes = {name: [] for name in ("inp", "inn", "pol", "ys", "othp", "othn", "outp", "outn", "xp", "xn")}
    changes.update({f"code{bit}": [] for bit in range(6)})
    first = pairs[0]
    initial = {
        "inp": VCM + INPUT_STEP * first.input, "inn": VCM - INPUT_STEP * first.input,
        "pol": first.pol, "ys": first.ys,
        "othp": VCM + OTHER_STEP * first.other, "othn": VCM - OTHER_STEP * first.other,
        "outp": VCM, "outn": VCM, "xp": VREFP, "xn": VREFP,
    }
    initial.update({f"code{bit}": first.code >> bit & 1 for bit in range(6)})

    for index, pair in enumerate(pairs):
        correction, active = pair_slots(path, index)
        if correction >= 0:
            when = slot_start(correction) + CHANGE
            changes["othp"].append((when, VCM + OTHER_STEP * pair.other))
            changes["othn"].append((when, VCM - OTHER_STEP * pair.other))
            for bit in range(6):
                changes[f"code{bit}"].append((when, pair.code >> bit & 1))
            if index > 0:
                changes["xp"].append((when, VREFP))
                changes["xn"].append((when, VREFP))
        when = slot_start(active) + CHANGE
        changes["outp"].append((when, VCM + OUT_STEP * pair.out))
        changes["outn"].append((when, VCM - OUT_STEP * pair.out))
        changes["xp"].append((when, VREFP + X_STEP))
        changes["xn"].append((when, VREFP - X_STEP))
        if index + 1 < len(pairs):
            following = pairs[index + 1]
            changes["inp"].append((when, VCM + INPUT_STEP * following.input))
            changes["inn"].append((when, VCM - INPUT_STEP * following.input))
            changes["pol"].append((when, following.pol))
            changes["ys"].append((when, following.ys))

    return {name: corners(initial[name], moves) for name, moves in changes.items()}


def logic_source(name, levels, resistance):
    """A logic level from 0/1 corners, scaled to VDDD and fed through a resistance."""
    return (f"V{name} {name}_l 0 pwl({levels})\n"
            f"E{name} {name}_s 0 {name}_l 0 {{vddd}}\n"
            f"R{name} {name}_s {name} {resistance}")


def deck(header, netlist, output, pairs):
    stop = stop_time(pairs)
    last_slot = pair_slots("B", len(pairs) - 1)[1]
    phases = "\n".join(
        logic_source(name, phase_corners(parity, last_slot, kind), 50)
        for name, parity, kind in (("ph1e", 0, "early"), ("ph1", 0, "late"), ("ph2e", 1, "early"), ("ph2", 1, "late")))
    blocks = []
    # CHARGE METERS
    # X is held by a source through 10 ohm, as the OTA's virtual ground holds it, and OUT by
    # another. A current-controlled source copies the X source's current into 1 pF, which
    # the simulator integrates with the circuit's own formula and steps: the meter's voltage
    # is the charge that reached X, the charge C_F would take
    for path in PATHS:
        tag = path.lower()
        waves = path_waveforms(path, pairs)
        active, correction = ("ph1", "ph2") if path == "A" else ("ph2", "ph1")
        lines = [f"* PATH {path}"]
        for side in SIDES:
            lines += [
                f"Vx{side}{tag} x{side}{tag}_s 0 pwl({waves['x' + side]})",
                f"Rx{side}{tag} x{side}{tag}_s x{side}{tag} 10",
                f"Fq{side}{tag} 0 q{side}{tag} Vx{side}{tag} 1",
                f"Cq{side}{tag} q{side}{tag} 0 {CHARGE_SCALE:g}",
                f"Vout{side}{tag} out{side}{tag}_s 0 pwl({waves['out' + side]})",
                f"Rout{side}{tag} out{side}{tag}_s out{side}{tag} 50",
                f"Vin{side}{tag} in{side}{tag}_s 0 pwl({waves['in' + side]})",
                f"Rin{side}{tag} in{side}{tag}_s in{side}{tag} 1k",
                f"Cin{side}{tag} in{side}{tag} 0 2p",
                f"Voth{side}{tag} oth{side}{tag}_s 0 pwl({waves['oth' + side]})",
                f"Roth{side}{tag} oth{side}{tag}_s oth{side}{tag} 100",
            ]
        for name in ["pol", "ys"] + [f"code{bit}" for bit in range(6)]:
            lines.append(logic_source(name + tag, waves[name], "1k"))
        nets = " ".join(f"{net}{tag}" for net in (
            "xp", "xn", "outp", "outn", "xtp", "xtn", "xdp", "xdn", "bi1p", "bi1n", "bi2p", "bi2n",
            "bdp", "bdn", "bbp", "bbn"))
        codes = " ".join(f"code{bit}{tag}" for bit in range(6))
        lines += [
            f"Xbank{tag} {nets} {codes} vrefp vddd vss vn_capbank",
            f"Xsw{tag} {nets} inp{tag} inn{tag} othp{tag} othn{tag} vrefp vrefn vcm",
            f"+ {active} {active}e {correction} {correction}e pol{tag} ys{tag} lo lo lo lo dp{tag} dn{tag} dout{tag} vddd vss vn_sc",
            f"Cdout{tag} dout{tag} 0 5f",
        ]
        blocks.append("\n".join(lines))
    meters = " ".join(f"v(q{side}{path.lower()})" for path in PATHS for side in SIDES)
    starts = " ".join(f"v(q{side}{path.lower()})=0" for path in PATHS for side in SIDES)
    return f"""* vouch-notch charge runs: both paths' bank and switches, X and OUT held
.include "{header}"
.include "{netlist}"
* The meters read states, so loose steps still give exact charges once the circuit has
* settled; the steps do move the split of a switch's channel charge at its opening edge.
* With gear 1e-3 the two paths of a plain run agreed within 9.5 ppm over the 56 codes, with
* trtol 15 within 13.4 ppm for 15% fewer iterations; a 20 ns step limit gave 19.9 ppm
.option method=gear reltol=1e-3 trtol=15
.ic {starts}

* SUPPLIES AND REFERENCES
VDDD vddd_s 0 {{vddd}}
RDDD vddd_s vddd 1
RSS vss 0 1
VCM vcm_s 0 {VCM}
RCM vcm_s vcm 50
VRP vrefp_s 0 {VREFP}
RRP vrefp_s vrefp 50
VRN vrefn_s 0 {VREFN}
RRN vrefn_s vrefn 50
VLO lo_s 0 0
RLO lo_s lo 10

* PHASES
{phases}

{chr(10).join(blocks)}

.control
set num_threads=1
set wr_vecnames
save {meters}
tran 1n {stop:.6e} 0 10n
wrdata {output} {meters}
rusage all
quit
.endc
.end
"""


# READOUT
def readout_times(path, pairs):
    """Per pair, the instants at which a path's charge meters are read: for the correction
    and then the active slot, the slot's start, the quiet instants before and after its
    pin changes, and the next slot's start."""
    times = []
    for index in range(len(pairs)):
        for slot in pair_slots(path, index):
            start = slot_start(slot)
            times.append([start + READ_START, start + READ_BEFORE, start + READ_AFTER, slot_start(slot + 1) + READ_START])
    return np.array(times).reshape(len(pairs), 2, 4)


def meter_readings(output, pairs):
    """Differential charge (p side less n side) at each readout of each path, in coulombs."""
    names = [f"v(q{side}{path.lower()})" for path in PATHS for side in SIDES]
    time, columns = demod.read_wrdata(output, names)
    readings = {}
    for number, path in enumerate(PATHS):
        instants = readout_times(path, pairs)
        used = instants[LEAD_PAIRS:]
        if used.min() < time[0] or used.max() > time[-1]:
            raise ValueError(f"{output}: record {time[0]:.4g} s to {time[-1]:.4g} s misses the readouts of path {path}")
        positive = np.interp(instants, time, columns[2 * number])
        negative = np.interp(instants, time, columns[2 * number + 1])
        readings[path] = (positive - negative) * CHARGE_SCALE
    return readings


# ARITHMETIC
def path_charges(pairs, readings):
    """Ratios of one path from its differential meter readings (pairs x slot x instant).

    A slot's charge is read from its start to the end of its window, short of the edge at
    which its top plates open: the channel charge that this edge leaves on X is the same
    for either sign of a drive, and its split, which the simulator resolves in a few
    steps, varied by 0.05 fC from slot to slot. Every slot holds the same X step, so it
    cancels in the differences that give the charges; the window around the step gives
    the capacitances on X."""
    readings = np.asarray(readings, dtype=float)
    if readings.shape != (len(pairs), 2, 4) or not np.all(np.isfinite(readings)):
        raise ValueError(f"readings of shape {readings.shape} for {len(pairs)} pairs, or not finite")
    whole = readings[:, :, 2] - readings[:, :, 0]
    window = readings[:, :, 2] - readings[:, :, 1]
    correction, active = 0, 1

    def following(role, index, **values):
        if index + 1 >= len(pairs) or pairs[index + 1].role != role or any(
                getattr(pairs[index + 1], key) != value for key, value in values.items()):
            raise ValueError(f"pair {index} ({pairs[index]}) is not followed by its partner")
        return index + 1

    # C_F: OUT up in one active slot and back in the next, with no other drive
    rises = [index for index, pair in enumerate(pairs) if pair.role == "feedback" and pair.out == 1]
    if not rises:
        raise ValueError("no feedback pairs")
    c_f = np.mean([(window[index, active] - window[following("feedback", index, out=0), active]) / (4 * OUT_STEP)
                   for index in rises])

    # INPUT AND REFERENCE
    # The bottom plates go from the sampled input back to VCM, so the charge into X is
    # minus the input's; crossed by the chopper (pol 0) it is plus
    k_values, dac_values = [], []
    for index, pair in enumerate(pairs):
        if pair.role != "input" or pair.input != 1:
            continue
        down = following("input", index, input=-1, pol=pair.pol, ys=0)
        if pair.ys != 1:
            raise ValueError(f"pair {index} ({pair}) does not start an input pair")
        sign = -1 if pair.pol == 1 else 1
        k_values.append(sign * (whole[index, active] - whole[down, active]) / (4 * INPUT_STEP))
        dac_values.append((whole[index, correction] - whole[down, correction]) / (2 * (VREFP - VREFN)))
    if not k_values:
        raise ValueError("no input pairs")

    # BETA AND LOADS
    beta, load_active, load_correction = {}, {}, []
    for index, pair in enumerate(pairs):
        if pair.role != "code" or pair.other != 1:
            continue
        down = following("code", index, code=pair.code, other=-1)
        beta[pair.code] = (whole[index, active] - whole[down, active]) / (4 * OTHER_STEP) / c_f
        total = -(window[index, active] + window[down, active]) / (4 * X_STEP)
        load_active[pair.code] = total / c_f - 1
        load_correction.append(window[down, correction] / (2 * X_STEP) / c_f - 1)
    if not beta:
        raise ValueError("no code pairs")

    result = PathCharges(
        c_f=float(c_f), k=float(np.mean(k_values) / c_f), dac=float(np.mean(dac_values) / c_f),
        beta={code: float(value) for code, value in beta.items()},
        load_active={code: float(value) for code, value in load_active.items()},
        load_correction=float(np.mean(load_correction)))
    numbers = [result.c_f, result.k, result.dac, result.load_correction, *result.beta.values(), *result.load_active.values()]
    if not all(math.isfinite(number) for number in numbers) or result.c_f <= 0:
        raise ValueError(f"ratios not finite, or C_F not positive: {result}")
    return result


# RUN
FAILURE_MARKS = ("error", "timestep too small", "aborted", "singular matrix", "no convergence")


def ratios(folder, header, netlist, codes):
    """Charges of both paths at the given codes: {"A": PathCharges, "B": PathCharges}.

    Writes charges.sp in folder, runs ngspice there and raises on any failure."""
    folder = Path(folder)
    pairs = plan(codes)
    output = folder / "charges.data"
    log = folder / "charges.log"
    output.unlink(missing_ok=True)
    (folder / "charges.sp").write_text(deck(header, netlist, output, pairs))
    with open(log, "w") as log_file:
        done = subprocess.run(["ngspice", "-b", "charges.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    marks = [line.strip() for line in text.splitlines() if any(mark in line.lower() for mark in FAILURE_MARKS)]
    if done.returncode != 0 or marks or not output.is_file():
        raise RuntimeError(f"ngspice failed (exit {done.returncode}) {marks[:3]}; see {log}")
    readings = meter_readings(output, pairs)
    return {path: path_charges(pairs, readings[path]) for path in PATHS}


def iterations(log):
    """Newton iterations of the transient, from the rusage report at the end of the log."""
    found = re.findall(r"^Transient iterations = (\d+)\s*$", Path(log).read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise ValueError(f"{log}: no single count of transient iterations")
    return int(found[0])


# FIGURES
def ideal_beta(code):
    return (26 + code) / 41


def worst(values):
    """(key, value) of the largest magnitude; the first such key on a tie."""
    values = dict(values)
    if not values:
        raise ValueError("nothing to take the worst of")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def figures(result):
    """Printed figures of one run: beta errors against (26 + code)/41, and path against path."""
    errors = {(path, code): 1e6 * (value / ideal_beta(code) - 1)
              for path in PATHS for code, value in result[path].beta.items()}
    codes = sorted(result["A"].beta)
    if sorted(result["B"].beta) != codes:
        raise ValueError("the paths were measured at different codes")
    mismatch = {code: 1e6 * (result["A"].beta[code] / result["B"].beta[code] - 1) for code in codes}
    (error_path, error_code), error = worst(errors)
    mismatch_code, mismatch_ppm = worst(mismatch)
    where = f"beta error worst at path {error_path} code {error_code}, path mismatch worst at code {mismatch_code}"
    return where, {
        "beta_err_ppm_max": abs(error),
        "path_beta_mismatch_ppm": abs(mismatch_ppm),
        "k_a": result["A"].k,
        "k_b": result["B"].k,
        "dac_a": result["A"].dac,
        "dac_b": result["B"].dac,
        "c_f_ff": 1e15 * (result["A"].c_f + result["B"].c_f) / 2,
        "c_f_a_ff": 1e15 * result["A"].c_f,
        "c_f_b_ff": 1e15 * result["B"].c_f,
        "load_active_max": max(max(result[path].load_active.values()) for path in PATHS),
        "load_correction_a": result["A"].load_correction,
        "load_correction_b": result["B"].load_correction,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    sample = os.environ.get("SIGNOFF_SEED", "")
    codes = MISMATCH_CODES if sample else CODES

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = ratios(folder, header, netlist, codes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    (folder / "charges.json").write_text(json.dumps({path: asdict(charges) for path, charges in result.items()}, indent=1))
    for path in PATHS:
        for code in sorted(result[path].beta):
            print(f"path {path} code {code}: beta error {1e6 * (result[path].beta[code] / ideal_beta(code) - 1):+.1f} ppm, "
                  f"active load {result[path].load_active[code]:.4f}")
    where, values = figures(result)
    print(where)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice_cpu_s = {seconds:.1f}")
    print(f"ngspice_iterations = {iterations(folder / 'charges.log')}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        sys.exit(f"charges: {failure}")
