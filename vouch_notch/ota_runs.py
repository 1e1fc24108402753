import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import demod

SLOT = 125e-9
BOLTZMANN = 1.380649e-23
CODE = 55
PICO = 1e-12

# Phase edges after the CLK edge that starts a slot, as the pair's bench drives them
TOP_RISE = 3.0e-9             # early phase: top plates close
BOTTOM_RISE = 4.5e-9          # late phase: bottom plates move
TOP_FALL = 0.25e-9            # early phase of the ending slot falls after the next edge
BOTTOM_FALL = 1.5e-9
CLOCK_RISE = 1.0e-9           # comparator clock; it samples its OTA here
RAMP = 0.2e-9
SAMPLE = CLOCK_RISE           # the comparator's sample, about 1 ns after the CLK edge


# NGSPICE
def run_deck(folder, name, text, problems_of=None):
    """Write NAME.sp in folder, run ngspice on it and return its log; raise on any failure, or on
    any line that problems_of (default log_problems) finds in the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    problems = (problems_of or log_problems)(log)
    if done.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed on {deck} (exit {done.returncode}): {problems[:3]}; see {log_path}")
    return log


def log_problems(log):
    """Lines of an ngspice log that void a run."""
    signs = ("error", "timestep too small", "aborted", "singular matrix", "no such vector", "failed")
    # a failed gmin or source stepping is only a note while a later method converges
    notes = ("gmin stepping failed", "source stepping failed")
    problems = []
    for line in log.splitlines():
        lower = line.lower()
        if any(sign in lower for sign in signs) and not any(note in lower for note in notes):
            problems.append(line.strip())
    return problems


def read_columns(path, names):
    """wrdata vectors, each checked finite and non-empty."""
    time_axis, values = demod.read_wrdata(path, names)
    if len(time_axis) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return time_axis, values


def corner_temperature(header):
    """The .temp of the signoff header, in kelvin."""
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1]) + 273.15
    raise ValueError(f"{header}: no .temp line")


def pwl(corners):
    """PWL source text with every corner in whole picoseconds; corners are (seconds, level) pairs."""
    words = []
    for seconds, level in corners:
        words.append(f"{round(seconds / PICO)}p {level}")
    return "pwl(" + "\n+ ".join(words) + ")"


def pulse_train(intervals, high, rise=RAMP):
    """PWL corners of a logic signal that is high over each (start, stop) interval."""
    corners = [(0, 0)]
    for start, stop in intervals:
        corners += [(start, 0), (start + rise, high), (stop, high), (stop + rise, 0)]
    return corners


# GAIN OVER THE SWING
GAIN_SWING = 0.67             # the walk's ends, differential; the curve must reach +-0.6 V
GAIN_REACH = 0.6
GAIN_STEPS = 45               # one output step a slot, 30 mV each
GAIN_LEAD = 3                 # slots before the walk: two of common-mode hold, one to settle
GAIN_WINDOW = (60e-9, 122e-9)  # quiet part of each slot, after the phases and the input step


def gain_deck(header, netlist, output):
    """Both OTAs, each closed by 41-unit kit capacitors with its SC CMFB clocked, input walked a step a slot."""
    slots = GAIN_LEAD + GAIN_STEPS + 1
    stop = slots * SLOT
    levels = np.linspace(GAIN_SWING, -GAIN_SWING, GAIN_STEPS + 1)
    drive = [(0, levels[0])]
    for index, level in enumerate(levels[1:], 1):
        edge = (GAIN_LEAD + index) * SLOT
        drive += [(edge + 2e-9, levels[index - 1]), (edge + 4e-9, level)]
    positive = pwl([(t, f"{0.55 + level / 2:.6f}") for t, level in drive])
    negative = pwl([(t, f"{0.55 - level / 2:.6f}") for t, level in drive])
    phase_1 = pwl(pulse_train([(n * SLOT + BOTTOM_RISE, (n + 1) * SLOT + BOTTOM_FALL - RAMP) for n in range(0, slots, 2)], "{vddd}"))
    phase_2 = pwl(pulse_train([(n * SLOT + BOTTOM_RISE, (n + 1) * SLOT + BOTTOM_FALL - RAMP) for n in range(1, slots, 2)], "{vddd}"))
    release = 2 * SLOT + 1e-9
    start_p = 0.55 - GAIN_SWING / 2
    start_n = 0.55 + GAIN_SWING / 2
    return f"""ota gain over the swing, paths A and B
.include "{header}"
.include "{netlist}"

* OTAS
* first in the deck, so that a mismatch sample draws them as in the other OTA decks
XOA VDDA 0 XAN XAP OAP OAN VCM IBIAS PH1 PH2 RST vn_ota
XOB VDDA 0 XBN XBP OBP OBN VCM IBIAS PH2 PH1 RST vn_ota

* SUPPLIES AND REFERENCES
VDDA vdda_s 0 {{vdd}}
RDDA vdda_s VDDA 1
VCMS vcm_s 0 0.55
RCM vcm_s VCM 50
* both OTAs share the IP's 10 uA, as in the modulator
IBS 0 IBIAS 10u
RBS IBIAS 0 1meg

* PHASES
* phase 1 in even slots, phase 2 in odd slots; they clock each SC CMFB as in operation
VP1 PH1 0 {phase_1}
VP2 PH2 0 {phase_2}
VRST RST 0 pwl(0 {{vddd}} {round(release / PICO)}p {{vddd}} {round((release + RAMP) / PICO)}p 0)

* INPUT STAIRCASE
* one step a slot in the gap after the phases fall; the OTA holds each level still
* from 60 ns into the slot, so no ramp rate adds to the input it needs
VDP dp_s 0 {positive}
VDN dn_s 0 {negative}
RDP dp_s DP 1k
RDN dn_s DN 1k

* PATH A, LOOP CLOSED BY KIT CAPACITORS
XCAP DP XAP cap_cmim w=36.9u l=36.9u
XCAN DN XAN cap_cmim w=36.9u l=36.9u
XFAP XAP OAP cap_cmim w=36.9u l=36.9u
XFAN XAN OAN cap_cmim w=36.9u l=36.9u

* PATH B
XCBP DP XBP cap_cmim w=36.9u l=36.9u
XCBN DN XBN cap_cmim w=36.9u l=36.9u
XFBP XBP OBP cap_cmim w=36.9u l=36.9u
XFBN XBN OBN cap_cmim w=36.9u l=36.9u

* COMPARATOR INPUTS AND WIRES
XwAP OAP 0 cparasitic c=25f
XwAN OAN 0 cparasitic c=25f
XwBP OBP 0 cparasitic c=25f
XwBN OBN 0 cparasitic c=25f
XwXAP XAP 0 cparasitic c=10f
XwXAN XAN 0 cparasitic c=10f
XwXBP XBP 0 cparasitic c=10f
XwXBN XBN 0 cparasitic c=10f

* START STATE
* X at the top plates' level VREFP, the outputs at the walk's first level
.ic v(XAP)=0.85 v(XAN)=0.85 v(XBP)=0.85 v(XBN)=0.85
+ v(OAP)={start_p:.4f} v(OAN)={start_n:.4f} v(OBP)={start_p:.4f} v(OBN)={start_n:.4f}

.control
set num_threads=1
set wr_vecnames
save v(XAP) v(XAN) v(OAP) v(OAN) v(XBP) v(XBN) v(OBP) v(OBN)
tran 1n {stop * 1e9:.3f}n 0 5n
let out_a = v(OAP) - v(OAN)
let in_a = v(XAN) - v(XAP)
let out_b = v(OBP) - v(OBN)
let in_b = v(XBN) - v(XBP)
wrdata {output} out_a in_a out_b in_b
.endc
.end
"""


def slot_means(time_axis, values, first, count, window=GAIN_WINDOW, period=SLOT):
    """Mean of values over the window of each slot m = first .. first+count-1."""
    means = []
    for slot in range(first, first + count):
        inside = (time_axis >= slot * period + window[0]) & (time_axis <= slot * period + window[1])
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"slot {slot}: {np.count_nonzero(inside)} points in its quiet window")
        means.append(np.mean(values[inside]))
    return np.array(means)


def check_curve(vout, vin, reach=GAIN_REACH):
    """The walk reaches +-reach, each output level is higher than the last, and the input
    rises with the output over the walk (a least-squares slope).

    The input may wander by tens of microvolts from slot to slot (mismatch samples at the cold
    corners), which at 80 dB is more than a 30 mV output step asks of it, so its steps are not
    held to rise one by one."""
    vout = np.asarray(vout, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if vout.shape != vin.shape or vout.ndim != 1 or len(vout) < 4:
        raise ValueError(f"curve of {vout.shape} outputs and {vin.shape} inputs")
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(vin))):
        raise ValueError("non-finite point on the curve")
    if vout.min() > -reach or vout.max() < reach:
        raise ValueError(f"the output walked only from {vout.min():.4f} V to {vout.max():.4f} V, not +-{reach} V")
    if np.any(np.diff(vout) <= 0):
        raise ValueError("the curve is not monotonic: the output fell back during the walk")
    if np.polyfit(vout, vin, 1)[0] <= 0:
        raise ValueError("the curve is not monotonic: the input falls as the output rises")


def local_gain(vout, vin, centre, half_width=0.05):
    """Least-squares slope dvout/dvin of the points within half_width of centre."""
    vout = np.asarray(vout, dtype=float)
    vin = np.asarray(vin, dtype=float)
    near = np.abs(vout - centre) <= half_width
    if np.count_nonzero(near) < 3:
        raise ValueError(f"{np.count_nonzero(near)} points within {half_width} V of {centre} V")
    slope = np.polyfit(vin[near], vout[near], 1)[0]
    if not np.isfinite(slope) or slope <= 0:
        raise ValueError(f"gain {slope} at {centre} V")
    return float(slope)


def curve_offset(vout, vin):
    """The input that holds the output at zero."""
    return float(np.interp(0.0, vout, vin))


def gain_figures(vout, vin, reach=GAIN_REACH, spacing=0.03):
    """Lowest gain over +-reach, the gain at zero output (dB) and the offset (mV)."""
    check_curve(vout, vin, reach)
    centres = np.arange(-round(reach / spacing), round(reach / spacing) + 1) * spacing
    gains = [local_gain(vout, vin, centre) for centre in centres]
    return {
        "gain_db_min": 20 * math.log10(min(gains)),
        "gain_db_mid": 20 * math.log10(local_gain(vout, vin, 0.0)),
        "offset_mv": curve_offset(vout, vin) * 1e3,
    }


def gain_curve(folder, header, netlist):
    """{"A": (vout, vin), "B": (vout, vin)}: OTA input INP - INN (X_N - X_P) that holds each output level."""
    folder = Path(folder).resolve()
    output = folder / "ota_gain.data"
    run_deck(folder, "ota_gain", gain_deck(Path(header).resolve(), Path(netlist).resolve(), output))
    time_axis, (out_a, in_a, out_b, in_b) = read_columns(output, ["out_a", "in_a", "out_b", "in_b"])
    first = GAIN_LEAD
    count = GAIN_STEPS + 1
    if time_axis[-1] < (first + count) * SLOT - 1e-9:
        raise ValueError(f"{output}: the run stopped at {time_axis[-1]:.4g} s")
    curves = {}
    for path, vout, vin in (("A", out_a, in_a), ("B", out_b, in_b)):
        # the walk runs from +swing to -swing at the input, so the output rises
        curve_out = slot_means(time_axis, vout, first, count)
        curve_in = slot_means(time_axis, vin, first, count)
        check_curve(curve_out, curve_in)
        curves[path] = (curve_out, curve_in)
    return curves


# THE PAIR IN ITS SLOTS
STEP_SLOT = 4                 # A active, B correcting: A steps by about 0.4 V, B by its DAC step
RELEASE = 25e-9               # reset ends this long before the slot ahead of the step slot
HOLD = 600e-9                 # phase 1 of the step slot stays high this much longer
HOLD_MARGIN = 10e-9           # the held phases fall this long after the run's end
INPUT_FIRST = -0.3            # differential input that B samples in the first slot
INPUT = 0.3                   # then sampled by A in the slot before the step


def code_levels(code):
    return ["HI" if code >> bit & 1 else "LO" for bit in range(6)]


def pair_deck(header, netlist, output, stop, vdda_shift=0.0, vddd_shift=0.0, hold=HOLD, probes=()):
    """Both paths at code 55 in slot configuration, A active in even slots.

    Reset holds X and OUT while the first slot sets every capacitor as a slot leaves it (B
    samples the first input) and two slots pass with the switches still, as they stand in
    reset in the modulator; the OTAs' SC CMFB runs throughout. After the release the
    switches run the slot before the step slot (B active, A correcting) and the step slot,
    whose phase 1 stays high for the hold."""
    step_end = (STEP_SLOT + 1) * SLOT + hold + HOLD_MARGIN

    def phase(slots, top):
        rise = TOP_RISE if top else BOTTOM_RISE
        fall = TOP_FALL if top else BOTTOM_FALL
        intervals = []
        for slot in slots:
            end = step_end if slot == STEP_SLOT else (slot + 1) * SLOT + fall - RAMP
            intervals.append((slot * SLOT + rise, end))
        return pwl(pulse_train(intervals, "{vddd_run}"))

    switched_even = [0, STEP_SLOT]
    switched_odd = [STEP_SLOT - 1]
    # comparator clocks: high through their path's correction slot
    clock_a = pwl(pulse_train([((STEP_SLOT - 1) * SLOT + CLOCK_RISE, STEP_SLOT * SLOT + CLOCK_RISE)], "{vddd_run}", rise=0.1e-9))
    clock_b = pwl(pulse_train([(STEP_SLOT * SLOT + CLOCK_RISE, step_end)], "{vddd_run}", rise=0.1e-9))
    release = (STEP_SLOT - 1) * SLOT - RELEASE
    change = 2 * SLOT
    inputs = {}
    for side, sign in (("P", 1), ("N", -1)):
        first = f"{0.55 + sign * INPUT_FIRST / 2:.4f}"
        inputs[side] = pwl([(0, first), (change, first), (change + 2e-9, f"{0.55 + sign * INPUT / 2:.4f}")])
    code = " ".join(code_levels(CODE))
    refresh_start = refresh_levels(netlist)
    # node voltages of the OTAs, when asked for, in a second file beside the outputs
    saved = " ".join(f"v({node})" for node in probes)
    probe_lines = f"wrdata {output}.nodes {saved}" if probes else ""
    return f"""ota pair in its slots, A active at code {CODE} with B correcting
.include "{header}"
.include "{netlist}"
.param vdda_run={{vdd + {vdda_shift:.6g}}}
.param vddd_run={{vddd + {vddd_shift:.6g}}}

* OTAS
* first in the deck, so that a mismatch sample draws them as in the other OTA decks
XOA VDDA 0 XAN XAP OAP OAN VCM IBIAS QH1 QH2 RST vn_ota
XOB VDDA 0 XBN XBP OBP OBN VCM IBIAS QH2 QH1 RST vn_ota

* SUPPLIES AND REFERENCES
* every logic level below is taken from VDDD's own value, as the phase generator's would be
VDDA vdda_s 0 {{vdda_run}}
RDDA vdda_s VDDA 1
VDDD vddd_s 0 {{vddd_run}}
RDDD vddd_s VDDD 1
VCMS vcm_s 0 0.55
RCM vcm_s VCM 50
VRP vrefp_s 0 0.85
RRP vrefp_s VREFP 50
VRN vrefn_s 0 0.25
RRN vrefn_s VREFN 50
IBS 0 IBIAS 10u
RBS IBIAS 0 1meg

* INPUT
* moves while the switches stand still, between B's sample and A's
VIP inp_s 0 {inputs["P"]}
VIN inn_s 0 {inputs["N"]}
RIP inp_s INP 1k
RIN inn_s INN 1k
CIP INP 0 2p
CIN INN 0 2p

* PHASES
* The OTAs' CMFB phases run in every slot, the switches' phases in the first slot and
* from the slot before the step slot
VP1E PH1E 0 {phase(switched_even, True)}
VP1 PH1 0 {phase(switched_even, False)}
VP2E PH2E 0 {phase(switched_odd, True)}
VP2 PH2 0 {phase(switched_odd, False)}
VQ1 QH1 0 {phase(range(0, STEP_SLOT + 1, 2), False)}
VQ2 QH2 0 {phase(range(1, STEP_SLOT, 2), False)}
VCKA CKA 0 {clock_a}
VCKB CKB 0 {clock_b}
VRST RST 0 pwl(0 {{vddd_run}} {round(release / PICO)}p {{vddd_run}} {round((release + RAMP) / PICO)}p 0)
VHI HI 0 {{vddd_run}}
VLO LO 0 0

* PATH A (OTH straight), decision YS = 1 held
XCA VDDD 0 OAP OAN DPA DNA CKA QA QBA vn_comp
XBA XAP XAN OAP OAN TAP TAN DAP DAN IAP1 IAN1 IAP2 IAN2 BDAP BDAN BBAP BBAN
+ {code} VREFP VDDD 0 vn_capbank
XSA XAP XAN OAP OAN TAP TAN DAP DAN IAP1 IAN1 IAP2 IAN2 BDAP BDAN BBAP BBAN INP INN OBP OBN
+ VREFP VREFN VCM PH1 PH1E PH2 PH2E HI HI LO LO LO RST DPA DNA DOUTA VDDD 0 vn_sc

* PATH B (OTH crossed), decision YS = 0 held
XCB VDDD 0 OBP OBN DPB DNB CKB QB QBB vn_comp
XBB XBP XBN OBP OBN TBP TBN DBP DBN IBP1 IBN1 IBP2 IBN2 BDBP BDBN BBBP BBBN
+ {code} VREFP VDDD 0 vn_capbank
XSB XBP XBN OBP OBN TBP TBN DBP DBN IBP1 IBN1 IBP2 IBN2 BDBP BDBN BBBP BBBN INP INN OAN OAP
+ VREFP VREFN VCM PH2 PH2E PH1 PH1E HI LO LO LO LO RST DPB DNB DOUTB VDDD 0 vn_sc

* WIRES BETWEEN LEAVES, ESTIMATES AS IN THE PATH
XwXAP XAP 0 cparasitic c=10f
XwXAN XAN 0 cparasitic c=10f
XwOAP OAP 0 cparasitic c=20f
XwOAN OAN 0 cparasitic c=20f
XwTAP TAP 0 cparasitic c=15f
XwTAN TAN 0 cparasitic c=15f
XwBAP BBAP 0 cparasitic c=15f
XwBAN BBAN 0 cparasitic c=15f
XwXBP XBP 0 cparasitic c=10f
XwXBN XBN 0 cparasitic c=10f
XwOBP OBP 0 cparasitic c=20f
XwOBN OBN 0 cparasitic c=20f
XwTBP TBP 0 cparasitic c=15f
XwTBN TBN 0 cparasitic c=15f
XwBBP BBBP 0 cparasitic c=15f
XwBBN BBBN 0 cparasitic c=15f

* START STATE
* Each comparator's latch in one state. The first slot sets the capacitors; these levels,
* as a correction slot leaves them, only help the operating point
.ic v(QA)=0 v(QBA)={{vddd_run}} v(QB)=0 v(QBB)={{vddd_run}}
.ic v(TAP)=0.85 v(TAN)=0.85 v(DAP)=0.85 v(DAN)=0.85 v(TBP)=0.85 v(TBN)=0.85 v(DBP)=0.85 v(DBN)=0.85
+ v(IAP1)=0.55 v(IAN1)=0.55 v(IAP2)=0.55 v(IAN2)=0.55 v(BDAP)=0.55 v(BDAN)=0.55 v(BBAP)=0.55 v(BBAN)=0.55
+ v(IBP1)=0.55 v(IBN1)=0.55 v(IBP2)=0.55 v(IBN2)=0.55 v(BDBP)=0.55 v(BDBN)=0.55 v(BBBP)=0.55 v(BBBN)=0.55
* The OTAs' refresh capacitors as a slot leaves them, tops at VCM and bottoms near VBREF.
* Without these their plates start where sub-pA leakage of the open switches against the
* 1 Tohm shunts puts them, and the first phase then kicks CMFB and VBREF by up to 0.2 V
* in a direction that a 5 mV supply step can reverse; reset does not forget that kick
{refresh_start}

.control
set num_threads=1
set wr_vecnames
save v(OAP) v(OAN) v(OBP) v(OBN) {saved}
tran 0.1n {stop * 1e9:.3f}n 0 1n
let out_a = v(OAP) - v(OAN)
let out_b = v(OBP) - v(OBN)
wrdata {output} out_a out_b
{probe_lines}
.endc
.end
"""


REFRESH_TOP = 0.55            # VCM
REFRESH_BOTTOM = 0.25         # near VBREF, which sits at 0.24 to 0.29 V in the supply runs at ff_cold


def refresh_levels(netlist):
    """.ic line of both OTAs' SC CMFB refresh capacitors (tops T1P..T2N, bottoms B1P..B2N),
    named as ota_probes names the OTAs' nodes."""
    joiner = ota_joiner(netlist)
    levels = []
    for instance in ("xoa", "xob"):
        for plate, level in (("t", REFRESH_TOP), ("b", REFRESH_BOTTOM)):
            for node in ("1p", "1n", "2p", "2n"):
                levels.append(f"v({instance}.xcmfb{joiner}{plate}{node})={level}")
    return ".ic " + " ".join(levels)


def pair_run(folder, name, header, netlist, stop, vdda_shift=0.0, vddd_shift=0.0, probes=()):
    """Differential outputs of A and B over one run of the pair; with probes, also
    {node: voltage} of those nodes at each point of the run."""
    folder = Path(folder).resolve()
    output = folder / f"{name}.data"
    text = pair_deck(Path(header).resolve(), Path(netlist).resolve(), output, stop, vdda_shift, vddd_shift, probes=probes)
    run_deck(folder, name, text)
    time_axis, (out_a, out_b) = read_columns(output, ["out_a", "out_b"])
    if time_axis[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{output}: the run stopped at {time_axis[-1]:.4g} s of {stop:.4g} s")
    if not probes:
        return time_axis, out_a, out_b
    node_axis, values = read_columns(f"{output}.nodes", [f"v({node})" for node in probes])
    if len(node_axis) != len(time_axis) or not np.allclose(node_axis, time_axis):
        raise ValueError(f"{output}.nodes: its time axis is not the outputs'")
    return time_axis, out_a, out_b, dict(zip(probes, values))


def value_at(time_axis, values, instant):
    if instant < time_axis[0] or instant > time_axis[-1]:
        raise ValueError(f"{instant:.4g} s is outside the record {time_axis[0]:.4g} s to {time_axis[-1]:.4g} s")
    return float(np.interp(instant, time_axis, values))


def held_value(time_axis, values, span=20e-9):
    """Mean over the last span of the record: the value the step settles to with the phases held."""
    last = time_axis >= time_axis[-1] - span
    if np.count_nonzero(last) < 3:
        raise ValueError(f"{np.count_nonzero(last)} points in the last {span:.3g} s")
    return float(np.mean(values[last]))


def left_fraction(start, end, held, least_step=0.01):
    """Share of the step from start to held that is still left at end; negative past the held value."""
    step = held - start
    if not all(map(math.isfinite, (start, end, held))) or abs(step) < least_step:
        raise ValueError(f"step of {step} V from {start} V to {held} V")
    return (held - end) / step


def time_constant(time_axis, error, start, stop, floor=1e-7, fewest=10):
    """Time constant of an exponential error: straight-line fit of log |error| over [start, stop],
    each point weighted by |error|, so the points near the simulator's floor count least."""
    inside = (time_axis >= start) & (time_axis <= stop) & (np.abs(error) >= floor)
    if np.count_nonzero(inside) < fewest:
        raise ValueError(f"{np.count_nonzero(inside)} points above {floor} V between {start:.4g} s and {stop:.4g} s")
    signs = np.sign(error[inside])
    if np.any(signs != signs[0]):
        raise ValueError("the error changes sign inside the fit window")
    magnitude = np.abs(error[inside])
    slope = np.polyfit(time_axis[inside], np.log(magnitude), 1, w=magnitude / magnitude.max())[0]
    if not np.isfinite(slope) or slope >= 0:
        raise ValueError(f"the error does not decay (slope {slope} per second)")
    return -1 / slope


def settling_figures(time_axis, out_a, out_b, step_slot=STEP_SLOT, fit_span=40e-9):
    """Share of A's active step and of B's DAC step left at the comparator's sample, against the values
    that the held phases settle them to, and the time constant of A's tail over the last fit_span.

    With the phases held the step goes on settling until the sample, 1 ns after the CLK edge; in
    operation the top plates open about 0.5 ns before it."""
    start = step_slot * SLOT + SAMPLE
    end = start + SLOT
    figures = {}
    held = {}
    for key, values in (("active", out_a), ("correction", out_b)):
        held[key] = held_value(time_axis, values)
        before = value_at(time_axis, values, start)
        after = value_at(time_axis, values, end)
        drift = held[key] - value_at(time_axis, values, time_axis[-1] - 200e-9)
        if abs(drift) > max(2e-6, 0.1 * abs(held[key] - after)):
            raise ValueError(f"{key}: the held value still drifts by {drift:.3g} V over the last 200 ns")
        figures[key] = left_fraction(before, after, held[key])
        figures[f"step_{key}_v"] = held[key] - before
    # a tail that crosses the held value (a ring, or a doublet against the main mode) has no
    # single time constant; the shares above are still what the model takes
    tail = out_a - held["active"]
    window = (time_axis >= end - fit_span) & (time_axis <= end) & (np.abs(tail) >= 1e-7)
    if np.all(tail[window] > 0) or np.all(tail[window] < 0):
        figures["tau_ns"] = time_constant(time_axis, tail, end - fit_span, end) * 1e9
    else:
        figures["tail_crosses"] = 1
    return figures


def settling(folder, header, netlist):
    """{"active": e_a, "correction": e_c, "tau_ns": t}: fractions of each OTA's step left when the comparator
    samples, and the sizes of the two steps."""
    stop = (STEP_SLOT + 1) * SLOT + HOLD
    time_axis, out_a, out_b = pair_run(folder, "ota_settle", header, netlist, stop)
    return settling_figures(time_axis, out_a, out_b)


# SUPPLY COUPLING
SUPPLY_SHIFT = 0.005
BETA = (26 + CODE) / 41
# An active step takes C_beta's charge from the other OTA's output: minus beta times it in
# path A (OTH straight), plus beta in path B (OTH crossed)
OTHER_OUTPUT = {"A": -BETA, "B": BETA}


def slot_steps(time_axis, out_a, out_b, step_slot=STEP_SLOT):
    """Each OTA's differential output step in its active and its correction slot, comparator sample to
    sample, and the other OTA's output at the end of the active slot.

    A is active in the even step slot and corrects in the slot before it; B the other way round."""
    def sample(values, slot):
        return value_at(time_axis, values, slot * SLOT + SAMPLE)
    return {
        "A": {"active": sample(out_a, step_slot + 1) - sample(out_a, step_slot),
              "correction": sample(out_a, step_slot) - sample(out_a, step_slot - 1),
              "other": sample(out_b, step_slot + 1)},
        "B": {"active": sample(out_b, step_slot) - sample(out_b, step_slot - 1),
              "correction": sample(out_b, step_slot + 1) - sample(out_b, step_slot),
              "other": sample(out_a, step_slot)},
    }


def sensitivities(raised, lowered, shift):
    """Change of each OTA's own step per volt of supply, V/V, from runs at +shift and -shift.

    The earlier slots of a run move the other OTA's output too, and an active step carries
    that through C_beta; that part is taken out, so what is left is the slot's own coupling."""
    if not shift > 0:
        raise ValueError(f"supply shift {shift}")
    figures = {}
    for path, coupling in OTHER_OUTPUT.items():
        up, down = raised[path], lowered[path]
        active = (up["active"] - down["active"]) - coupling * (up["other"] - down["other"])
        figures[path] = {"active": active / (2 * shift),
                         "correction": (up["correction"] - down["correction"]) / (2 * shift)}
        for key, value in figures[path].items():
            if not math.isfinite(value):
                raise ValueError(f"{path} {key}: {value}")
    return figures


# Nodes of each OTA whose VDDA coupling the supply runs print: the bias, the fold and level
# shift, the boost amplifiers' outputs and the sinks, by their names in spice/vn_ota.spice
CORE_NODES = ("ibg", "pb", "pbc", "r1", "vrefp", "vrefps", "nbc", "vrefn", "r2", "tail",
              "foldp", "foldn", "shp", "shn", "gpp", "gpn", "gnp", "gnn", "snkp", "snkn")
OTA_NODES = ("vbref", "cmfb")


def ota_joiner(netlist):
    """How a node of an OTA half is named under the OTA's instance: the schematic OTA keeps its
    halves as subcircuits (xoa.xcore.pb), an extracted one is flat (xoa.xcore_pb)."""
    text = Path(netlist).read_text(errors="replace").lower()
    return "." if ".subckt vn_ota_core" in text else "_"


def ota_probes(netlist):
    """{(path, node): ngspice name} of the OTAs' probed nodes (ota_joiner)."""
    joiner = ota_joiner(netlist)
    names = {}
    for path in ("A", "B"):
        instance = f"xo{path.lower()}"
        for node in CORE_NODES:
            names[(path, node)] = f"{instance}.xcore{joiner}{node}"
        for node in OTA_NODES:
            names[(path, node)] = f"{instance}.{node}"
    return names


def node_coupling(raised, lowered, shift, instant):
    """Change of each probed node at instant per volt of supply, V/V, from runs at +shift and -shift."""
    time_up, nodes_up = raised
    time_down, nodes_down = lowered
    return {key: (value_at(time_up, nodes_up[key], instant) - value_at(time_down, nodes_down[key], instant)) / (2 * shift)
            for key in nodes_up}


def supply(folder, header, netlist, shift=SUPPLY_SHIFT):
    """Per path, the change of the OTA's output step in each slot type per volt of VDDA and of VDDD:
    {"A": {"vdda_active", "vdda_correction", "vddd_active", "vddd_correction"}, "B": {...}}; and
    under "nodes", per path, the change per volt of VDDA of each node of ota_probes at A's
    sample that ends the step slot (A's active slot, B's correction slot)."""
    stop = (STEP_SLOT + 1) * SLOT + SAMPLE + 2e-9
    figures = {"A": {}, "B": {}}
    names = ota_probes(netlist)
    probes = tuple(names.values())
    held = {}
    for supply_name in ("vdda", "vddd"):
        steps = []
        for sign, label in ((1, "up"), (-1, "down")):
            moved = {f"{supply_name}_shift": sign * shift}
            if supply_name == "vdda":
                time_axis, out_a, out_b, nodes = pair_run(folder, f"ota_supply_{supply_name}_{label}", header, netlist,
                                                          stop, probes=probes, **moved)
                held[label] = (time_axis, nodes)
            else:
                time_axis, out_a, out_b = pair_run(folder, f"ota_supply_{supply_name}_{label}", header, netlist, stop, **moved)
            steps.append(slot_steps(time_axis, out_a, out_b))
        for path, values in sensitivities(steps[0], steps[1], shift).items():
            for key, value in values.items():
                figures[path][f"{supply_name}_{key}"] = value
    coupling = node_coupling(held["up"], held["down"], shift, (STEP_SLOT + 1) * SLOT + SAMPLE)
    figures["nodes"] = {path: {node: coupling[names[(path, node)]] for (one, node) in names if one == path}
                        for path in ("A", "B")}
    return figures


# NOISE
NOISE_LOW = 1e6               # below this the density is held at its value here
NOISE_HIGH = 10e9
NOISE_CHECK = 10e6
UNIT_SIDE = 5.77e-6


def unit_side(units):
    """Side of one square cap_cmim with the area of that many units."""
    return f"{UNIT_SIDE * math.sqrt(units) * 1e6:.3f}u"


def noise_deck(header, netlist, ota_output, resistor_output, device_output):
    sampling = 8 + 26 + CODE       # C_in and C_beta at the code, both on X in the active slot
    return f"""ota noise in its active slot at code {CODE}, with device and resistor checks
.include "{header}"
.include "{netlist}"

* OTA, INPUT-REFERRED SOURCE IN SERIES WITH INN
* first in the deck, so that a mismatch sample draws it as path A's OTA in the other decks
XOA VDDA 0 XNO XPO OUTP OUTN VCM IBIAS PHA PHC RST vn_ota
VNS XPO XP dc 0 ac 1
VNN XNO XN 0

* SUPPLIES AND STATIC PHASES
* Every bench element here is noiseless, so the output noise is the OTA's alone
VDDA VDDA 0 {{vdd}}
VCMS VCM 0 0.55
VQ QUIET 0 0.55
IBS 0 IBIAS 5u
VPA PHA 0 {{vddd}}
VPC PHC 0 0
* RST holds the CMFB node at VBREF, as the SC loop cannot act at DC
VRS RST 0 {{vddd}}

* ACTIVE-SLOT NETWORK, KIT CAPACITORS
* C_F from X to OUT; C_in and C_beta from X to the other OTA's output and VCM, both quiet
XFP XP OUTP cap_cmim w={unit_side(41)} l={unit_side(41)}
XFN XN OUTN cap_cmim w={unit_side(41)} l={unit_side(41)}
XSP XP QUIET cap_cmim w={unit_side(sampling)} l={unit_side(sampling)}
XSN XN QUIET cap_cmim w={unit_side(sampling)} l={unit_side(sampling)}
* X wiring of the drawn bank and the path, comparator and wires on OUT
XwXP XP 0 cparasitic c=341f
XwXN XN 0 cparasitic c=341f
XwOP OUTP 0 cparasitic c=25f
XwON OUTN 0 cparasitic c=25f

* DC LEVELS
* Inductors of 1 GH close the loop at DC only, with X 0.3 V above its output as VREFP
* and VCM leave it; G sources hold the output common mode at VCM without loading the
* differential output
VSP SP OUTP 0.3
VSN SN OUTN 0.3
LSP SP XP 1e9
LSN SN XN 1e9
BCM OCM 0 V=(v(OUTP)+v(OUTN))/2
GCP 0 OUTP VCM OCM 1m
GCN 0 OUTN VCM OCM 1m

* RESISTOR AND DEVICE CHECKS
IRC 0 RCHK dc 0 ac 1
XRC RCHK 0 0 rhigh w=0.5u l=7.7u
IMC 0 MCHK dc 5u ac 1
XMC MCHK MCHK 0 0 sg13_lv_nmos w=4.2u l=1u

.control
set num_threads=1
noise v(OUTP,OUTN) VNS dec 20 100k {NOISE_HIGH:.4g}
setplot noise1
wrdata {ota_output} onoise_spectrum inoise_spectrum
noise v(RCHK) IRC lin 2 {NOISE_CHECK:.4g} {1.1 * NOISE_CHECK:.4g}
setplot noise3
wrdata {resistor_output} onoise_spectrum inoise_spectrum
noise v(MCHK) IMC lin 2 {NOISE_CHECK:.4g} {1.1 * NOISE_CHECK:.4g}
setplot noise5
wrdata {device_output} onoise_spectrum inoise_spectrum
.endc
.end
"""


def thermal_ratio(onoise, inoise, temperature):
    """Output density times input density over 4kT: 1 for a resistor, gamma for a diode-connected MOSFET."""
    ratio = float(onoise * inoise / (4 * BOLTZMANN * temperature))
    if not math.isfinite(ratio):
        raise ValueError(f"noise ratio {ratio}")
    return ratio


def sampled_noise(frequency, onoise, inoise, low=NOISE_LOW):
    """Input-referred rms of the closed loop's whole output noise, and its noise bandwidth.

    Gain G = onoise/inoise; below low both densities are held at their value there, so the
    flicker noise, which the chopper moves out of the band, is left out."""
    frequency = np.asarray(frequency, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 10 or onoise.shape != frequency.shape or inoise.shape != frequency.shape:
        raise ValueError("noise spectra of unequal or too short length")
    if np.any(np.diff(frequency) <= 0) or not (np.all(np.isfinite(onoise)) and np.all(np.isfinite(inoise))):
        raise ValueError("frequencies not rising, or a non-finite density")
    if np.any(onoise <= 0) or np.any(inoise <= 0):
        raise ValueError("a density that is not positive: the devices make no noise")
    if frequency[0] > low or frequency[-1] < 100 * low:
        raise ValueError(f"spectrum from {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz does not span {low:.3g} Hz to {100 * low:.3g} Hz")
    floor = np.interp(low, frequency, onoise)
    gain0 = floor / np.interp(low, frequency, inoise)
    above = frequency >= low
    grid = np.concatenate(([0.0, low], frequency[above]))
    power = np.concatenate(([floor ** 2, floor ** 2], onoise[above] ** 2))
    total = np.trapezoid(power, grid)
    top = grid >= grid[-1] / 10
    if np.trapezoid(power[top], grid[top]) > 0.02 * total:
        raise ValueError("over 2% of the output noise lies in the top decade: it has not rolled off")
    rms = math.sqrt(total) / gain0
    bandwidth = total / floor ** 2
    return rms, bandwidth


def noise(folder, header, netlist):
    """{"ota_rms_v": ..., "note": ...}: the OTA's thermal noise as sampled in its active slot, input-referred at X."""
    folder = Path(folder).resolve()
    ota_output = folder / "ota_noise.data"
    resistor_output = folder / "ota_noise_resistor.data"
    device_output = folder / "ota_noise_device.data"
    run_deck(folder, "ota_noise", noise_deck(Path(header).resolve(), Path(netlist).resolve(), ota_output, resistor_output, device_output))
    temperature = corner_temperature(header)

    checks = {}
    for key, path, lowest, highest in (("resistor", resistor_output, 0.8, 1.25), ("device", device_output, 0.3, 3.0)):
        frequency, (onoise, inoise) = demod.read_wrdata(path, 2)
        if len(frequency) != 2 or abs(frequency[0] - NOISE_CHECK) > 1:
            raise ValueError(f"{path}: not the check's two frequencies from {NOISE_CHECK:.3g} Hz")
        ratio = thermal_ratio(onoise[0], inoise[0], temperature)
        if not lowest <= ratio <= highest:
            raise ValueError(f"the kit's {key} check gives {ratio:.3f} of its thermal noise at {NOISE_CHECK:.3g} Hz, outside {lowest} to {highest}")
        checks[key] = ratio

    frequency, (onoise, inoise) = demod.read_wrdata(ota_output, 2)
    rms, bandwidth = sampled_noise(frequency, onoise, inoise)
    note = (f"estimate from ngspice .noise (no periodic noise analysis): OTA alone in its active slot at code {CODE}, "
            f"kit capacitors, noiseless bench; output noise integrated to {NOISE_HIGH:.3g} Hz over the closed loop's own "
            f"noise bandwidth of {bandwidth / 1e6:.1f} MHz, density held below {NOISE_LOW / 1e6:.0f} MHz, divided by "
            f"the loop's low-frequency noise gain; rhigh gives {checks['resistor']:.3f} of 4kTR, a diode-connected "
            f"sg13_lv_nmos {checks['device']:.3f} of 4kT/Re(Z)")
    return {"ota_rms_v": rms, "noise_bandwidth_hz": bandwidth, "resistor_ratio": checks["resistor"],
            "device_ratio": checks["device"], "note": note}


# BENCH
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    figures = {}
    began = time.process_time()

    curves = gain_curve(folder, header, netlist)
    for path, (vout, vin) in curves.items():
        for name, value in gain_figures(vout, vin).items():
            figures[f"{name}_{path.lower()}"] = value

    settled = settling(folder, header, netlist)
    figures["eps_active"] = settled["active"]
    figures["eps_correction"] = settled["correction"]
    if "tau_ns" in settled:
        figures["tau_ns"] = settled["tau_ns"]
    figures["tail_crosses"] = settled.get("tail_crosses", 0)
    figures["step_active_v"] = settled["step_active_v"]
    figures["step_correction_v"] = settled["step_correction_v"]

    sampled = noise(folder, header, netlist)
    figures["noise_uv_rms"] = sampled["ota_rms_v"] * 1e6
    figures["noise_bw_mhz"] = sampled["noise_bandwidth_hz"] / 1e6
    figures["rhigh_noise_ratio"] = sampled["resistor_ratio"]
    figures["nmos_noise_ratio"] = sampled["device_ratio"]

    coupling = supply(folder, header, netlist)
    for line in node_lines(coupling["nodes"]):
        print(line)
    for path in ("A", "B"):
        values = coupling[path]
        for supply_name in ("vdda", "vddd"):
            figures[f"{supply_name}_sens_{path.lower()}"] = worst_magnitude(values[f"{supply_name}_active"], values[f"{supply_name}_correction"])
        for key, value in values.items():
            figures[f"{key}_{path.lower()}"] = value

    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    print(f"ota_runs_cpu_s = {time.process_time() - began + children_seconds():.1f}")
    print(sampled["note"])


def node_lines(nodes):
    """Printed lines of the supply runs' node coupling, in mV per volt of VDDA."""
    return [f"vdda_node_{node}_{path.lower()}_mv_v = {value * 1e3:.6g}"
            for path, values in nodes.items() for node, value in values.items()]


def worst_magnitude(*values):
    return max(abs(value) for value in values)


def children_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    main()
