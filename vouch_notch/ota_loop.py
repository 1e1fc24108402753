"""The OTAs' loops as a slot holds them, in the whole modulator on its drawn leaves.

For each code, one transient runs the whole circuit from reset through the first slots, until the
SC CMFB and the bank run as in operation; the clock then stops after its fall in an A-active slot,
so phase 1 stays high (path A integrates, path B corrects), and the run holds a few hundred ns.
Every node voltage at the end of that hold is written out. An AC deck of the same circuit, with the
breaks cut into copies of its netlists (the nodes cut off from X and from the CMFB node take the
held voltage of the node they were cut from) and every pin static at its held level, then ties
every node to its held voltage through 1 ohm and a 1 MH inductor: a short at DC, so the operating
point is the held state itself (the latches' states, the charges on X, C_F, the bank, the CMFB
capacitors and the bootstrapped switches' gates), and open in the AC runs. Each OTA's differential
loop is broken between the X nets and its inputs, its common-mode loop at the CMFB node in front of
the sinks' gates, and each loop gain is read by double injection (Tian): a voltage injection, then
a current injection, at the same break.

    T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))

with v the voltage on the driving side of the break (the probe source's positive node, into which
the injected current flows) and i the current through the probe source, 1 for the voltage run and
2 for the current run. The phase margin is 180 + phase(T) at the first fall through 0 dB, the
phase unwrapped from 10 kHz.

Ties of 1 Gohm alone, with a nodeset of every node, do not hold the slot: ngspice's operating
point does not converge from the nodesets, and its gmin stepping leaves the phase generator in
reset (doc/failures.md).
"""
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from .ota_runs import run_deck
from .tran import CLOCK_DELAY, DUT, FIRST_EDGE, RELEASE, SLOT, SUPPLIES, pin_source

ROOT = Path(__file__).resolve().parents[1]
CODES = (0, 55)
HELD_SLOT = 16                # slots 0 to 15 run, then the clock stops in slot 16 (even: A active)
HOLD = 400e-9                 # from the CLK edge that starts the held slot to the end of the run
WINDOW = 20e-9                # the transient keeps its last 20 ns: the held state and its drift
HOLD_HENRIES = 1e6            # each node's pin in the AC deck: 63 Gohm at 10 kHz, 440 Tohm at 70 MHz
HOLD_TOLERANCE = 1e-3         # the AC deck's operating point against the held state, on the judged nodes
PIN_LIMIT = 100e-9            # largest pin current on a judged node at the AC deck's operating point
SETTLED = 2e-3                # drift over the last WINDOW on the judged nodes
FREQUENCY = "dec 20 10k 3g"
LOW_PHASE = 120               # degrees: T at the lowest frequency within this of 0, or the loop reads inverted
PHASE_HIGH = 0.9              # of VDDD: phase 1 high at the end of the hold
PHASE_LOW = 0.1

# THE BREAKS
# Differential: the OTA's input pins (vn_path's Xota INP = XN, INN = XP) move to new nets XN_OTA and
# XP_OTA; the X nets keep the bank, the switches and the wiring. The probe's positive node is the
# driving side (X), the injected current enters it.
PATHS = {"A": "xdut.xa", "B": "xdut.xb"}
ROLE = {"A": "active", "B": "correcting"}
# the bootstrapped switches closed in the held slot: A's beta array to B's outputs, B's to VCM
CLOSED = {"A": ("xbbop", "xbbon"), "B": ("xbbvp", "xbbvn")}
SIDES = ("xp", "xn")
# Common mode: the CMFB sinks' gates move from cmfb to cmfb_sink in the extracted vn_ota
SINK_NET = "cmfb"
SINK_GATE = "cmfb_sink"
SINK_LENGTH = "0.7u"


# NETLIST EDITS
def split_instance_pins(text, instance, positions, suffix):
    """Rename the nets at the given node positions (1 = first node) of one instance line: the
    instance's pins leave their nets for new ones, NET + suffix. Exactly one line must match."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of instance {instance}, expected 1")
    index = found[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise ValueError(f"instance {instance} continues on the next line; its nodes are not all on one line")
    words = lines[index].split()
    renamed = []
    for position in positions:
        if position >= len(words):
            raise ValueError(f"instance {instance} has no node {position}")
        net = words[position]
        words[position] = net + suffix
        renamed.append(net)
    lines[index] = " ".join(words)
    return "\n".join(lines) + "\n", renamed


def subckt_span(lines, name):
    """First and last line index of subckt name's body (the .subckt and .ends lines)."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of subckt {name}, expected 1")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            return starts[0], index
        if words and words[0].lower() == ".subckt":
            break
    raise ValueError(f"subckt {name} has no .ends")


def split_sink_gates(text, subckt="vn_ota", net=SINK_NET, gate=SINK_GATE, length=SINK_LENGTH, model="sg13_lv_nmos"):
    """In subckt, move the gates of the model's devices of length l that sit on net to a new net
    gate; every other use of net stays. Returns the text and the number of devices moved."""
    lines = text.splitlines()
    first, last = subckt_span(lines, subckt)
    moved = 0
    for index in range(first + 1, last):
        words = lines[index].split()
        if not words:
            continue
        if any(word.lower() == gate.lower() for word in words):
            raise ValueError(f"net {gate} already exists in {subckt}")
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+") and words[0][0].lower() == "x":
            raise ValueError(f"line {index + 1} of {subckt} continues; the extracted netlist is read one device a line")
        if words[0][0].lower() != "x" or len(words) < 6 or words[5].lower() != model:
            continue
        lengths = [word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("l=")]
        if words[2].lower() == net.lower() and lengths == [length]:
            words[2] = gate
            lines[index] = " ".join(words)
            moved += 1
    if not moved:
        raise ValueError(f"no {model} of l={length} has its gate on {net} in {subckt}")
    return "\n".join(lines) + "\n", moved


def top_with_path(top_text, path_file):
    """The top netlist with its include of vn_path.spice pointed at path_file."""
    pattern = re.compile(r"^\.include\s+\"?vn_path\.spice\"?\s*$", re.M | re.I)
    if len(pattern.findall(top_text)) != 1:
        raise ValueError("the top netlist does not include vn_path.spice exactly once")
    return pattern.sub(f'.include "{path_file}"', top_text)


def write_netlists(folder, netlist):
    """The split copies in folder: the cells with the sinks' gates apart, and the top and path
    with the OTAs' inputs apart. Returns (cells file, top file, sink fingers moved)."""
    cells, moved = split_sink_gates(Path(netlist).read_text())
    path, renamed = split_instance_pins((ROOT / "spice" / "vn_path.spice").read_text(), "Xota", (3, 4), "_OTA")
    if [net.lower() for net in renamed] != ["xn", "xp"]:
        raise ValueError(f"vn_path's OTA inputs are on {renamed}, expected XN and XP")
    folder = Path(folder)
    (folder / "cells_split.spice").write_text(cells)
    (folder / "vn_path_split.spice").write_text(path)
    top = top_with_path((ROOT / "spice" / "vouch_notch.spice").read_text(), folder / "vn_path_split.spice")
    (folder / "vouch_notch_split.spice").write_text(top)
    return folder / "cells_split.spice", folder / "vouch_notch_split.spice", moved


# PROBES
def probe_names(path):
    """Source names of a path's probes: differential per side, then common mode."""
    letter = path.lower()
    return {"dm_v": [f"vx{letter}{side[1]}" for side in SIDES], "dm_i": [f"ix{letter}{side[1]}" for side in SIDES],
            "cm_v": f"vcm{letter}", "cm_i": f"icm{letter}"}


PROBES_HEADING = "* LOOP BREAKS: each joined by a zero-volt source; current sources into the driving side\n"


def probe_lines():
    """Zero-volt sources that join each break, and current sources, all off, into the driving side."""
    lines = []
    for path, prefix in PATHS.items():
        names = probe_names(path)
        for side, vname, iname in zip(SIDES, names["dm_v"], names["dm_i"]):
            lines.append(f"{vname} {prefix}.{side} {prefix}.{side}_ota dc 0 ac 0")
            lines.append(f"{iname} 0 {prefix}.{side} dc 0 ac 0")
        lines.append(f"{names['cm_v']} {prefix}.xota.{SINK_NET} {prefix}.xota.{SINK_GATE} dc 0 ac 0")
        lines.append(f"{names['cm_i']} 0 {prefix}.xota.{SINK_NET} dc 0 ac 0")
    return "\n".join(lines)


# DECKS
def clock_corners(last_edge):
    """CLK corners in whole picoseconds: 0.2 ns ramps, high for half a slot, for edges 0 to
    last_edge; after that edge's fall CLK stays low, so the slot it starts never ends."""
    period, delay, ramp = round(SLOT * 1e12), round(CLOCK_DELAY * 1e12), 200
    lines = ["0 0"]
    for edge in range(last_edge + 1):
        start = delay + edge * period
        lines.append(f"{start}p 0 {start + ramp}p {{vddd}} {start + period // 2}p {{vddd}} {start + period // 2 + ramp}p 0")
    return "\n+ ".join(lines)


def held_edge(slot=HELD_SLOT):
    """CLK edge that starts the held slot."""
    if slot % 2:
        raise ValueError(f"slot {slot} is odd: path A is active in even slots")
    return FIRST_EDGE + slot


def stop_time(slot=HELD_SLOT, hold=HOLD):
    return CLOCK_DELAY + held_edge(slot) * SLOT + hold


def circuit(header, cells, top, code, clock, reset, probes=""):
    """The whole modulator, as tran.py's deck without tone or dither; clock and reset are the CLK
    and RSTN sources' values, probes the lines that join the breaks of a split netlist."""
    code_bits = "\n".join(pin_source(f"CODE{bit}", code >> bit & 1) for bit in range(6))
    logic = "\n".join(pin_source(pin, 0) for pin in ("TEST", "CHOP", "DITHA", "DITHB"))
    return f""".include "{header}"
.include "{cells}"
.include "{top}"

{SUPPLIES}

* CLOCK, RESET AND STATIC PINS
VCLK CLK_s 0 {clock}
RCLK CLK_s CLK 50
CCLK CLK 0 2p
VRST RSTN_s 0 {reset}
RRST RSTN_s RSTN 50
{code_bits}
{logic}

* INPUTS AT VCM
VIP INP_s 0 0.55
RIP INP_s INP 1k
CIP INP 0 2p
VIN INN_s 0 0.55
RIN INN_s INN 1k
CIN INN 0 2p

{DUT}

{probes}"""


def tran_deck(header, cells, top, code, output, slot=HELD_SLOT, hold=HOLD):
    """From reset to the held slot and a hold of its phase 1; the last WINDOW of every node to
    output. The netlists are the whole ones: the zero-volt joins of the split copies, in the
    transient, stopped it at the release of reset at tt ('timestep too small')."""
    stop = stop_time(slot, hold)
    clock = f"pwl({clock_corners(held_edge(slot))})"
    reset = f"pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {{vddd}})"
    return f"""* vouch-notch whole modulator, code {code}, clock stopped in slot {slot} (A active)
{circuit(header, cells, top, code, clock, reset)}
* As tran.py: a charge tolerance ten times below the default keeps the PSP's Newton steps short
* at fast edges; the 1 Gohm shunt defines the switched-capacitor nodes. Gear where tran.py has
* trapezoidal integration: with it, the run stopped 0.3 ns into the release of reset at tt, code
* 55 ('timestep too small', a NaN of the PSP), as with a 1 ns maximum step; the state held at the
* end is a rest state, on which the integration method has no bearing
.option method=gear reltol=1e-3 chgtol=1e-15 rshunt=1e9 klu

.control
set num_threads=1
set filetype=ascii
tran 2n {stop:.6e} {stop - WINDOW:.6e} 5n
write {output}
rusage all
quit
.endc
.end
"""


def hold_lines(voltages, henries=HOLD_HENRIES):
    """Each node to its held voltage through 1 ohm and an inductor: a short at DC, so the operating
    point is the held state itself, latches and floating charges alike; open in the AC runs."""
    lines = []
    for number, (node, volts) in enumerate(voltages.items()):
        lines.append(f"VH{number} hs{number} 0 dc {volts:.12e}")
        lines.append(f"RH{number} hs{number} hl{number} 1")
        lines.append(f"LH{number} hl{number} {node} {henries:g}")
    return "\n".join(lines)


def pin_currents(op, voltages):
    """{node: current its pin carries at the operating point}: what the held state lacks of a DC
    solution of the AC deck's circuit (the transient's residual motion and its 1 Gohm shunts)."""
    currents = {}
    for number, node in enumerate(voltages):
        name = f"i(lh{number})"
        if name not in op:
            raise ValueError(f"the operating point has no current {name} of the pin on {node}")
        currents[node] = float(op[name][1][0])
    return currents


def ac_runs():
    """(name, sources on with their AC values) of each AC run, in order."""
    runs = []
    for path in PATHS:
        names = probe_names(path)
        letter = path.lower()
        runs.append((f"dm_v_{letter}", {names["dm_v"][0]: 1, names["dm_v"][1]: -1}))
        runs.append((f"dm_i_{letter}", {names["dm_i"][0]: 1, names["dm_i"][1]: -1}))
        runs.append((f"cm_v_{letter}", {names["cm_v"]: 1}))
        runs.append((f"cm_i_{letter}", {names["cm_i"]: 1}))
    return runs


def probe_vectors():
    """The vectors each AC run writes: the driving side of every break and every probe current."""
    vectors = []
    for path, prefix in PATHS.items():
        names = probe_names(path)
        vectors += [f"v({prefix}.{side})" for side in SIDES] + [f"i({name})" for name in names["dm_v"]]
        vectors += [f"v({prefix}.xota.{SINK_NET})", f"i({names['cm_v']})"]
    return vectors


def ac_deck(header, cells, top, code, voltages, folder):
    """The held state: every pin static at its held level, every node tied to its held voltage;
    the operating point to op.raw, then one AC run per injection to ac_NAME.raw."""
    clock = f"dc {voltages['clk_s']:.9e}"
    reset = f"dc {voltages['rstn_s']:.9e}"
    control = ["set num_threads=1", "set filetype=ascii", "op", f"write {folder}/op.raw"]
    for name, sources in ac_runs():
        control += [f"alter {source} ac = {value}" for source, value in sources.items()]
        control.append(f"ac {FREQUENCY}")
        control.append(f"write {folder}/ac_{name}.raw {' '.join(probe_vectors())}")
        control += [f"alter {source} ac = 0" for source in sources]
    control += ["rusage all", "quit"]
    return f"""* vouch-notch whole modulator held in slot {HELD_SLOT} (A active), code {code}: loop gains
{circuit(header, cells, top, code, clock, reset, PROBES_HEADING + probe_lines())}
* THE HELD STATE
* Every node through 1 ohm and {HOLD_HENRIES:g} H to its held voltage. The header's 1 Tohm shunt
* then draws about 1 pA through each pin, a picovolt
{hold_lines(voltages)}

.control
{chr(10).join(control)}
.endc
.end
"""


# NGSPICE OUTPUT
def read_raw(path):
    """An ngspice ASCII raw file: {name: (type, values)}, values a point each (complex for an AC
    plot). Every variable must have every point."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip().lower() != "variables:":
        if ":" in lines[index]:
            key, value = lines[index].split(":", 1)
            header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in its header") from None
    flags = header.get("flags", "").lower().split()
    if "complex" not in flags and "real" not in flags:
        raise ValueError(f"{path}: flags {flags} are neither real nor complex")
    complex_values = "complex" in flags
    if count < 1 or points < 1 or index + count + 1 >= len(lines):
        raise ValueError(f"{path}: {count} variables, {points} points")
    names, types = [], []
    for number, line in enumerate(lines[index + 1:index + 1 + count]):
        words = line.split()
        if len(words) < 3 or words[0] != str(number):
            raise ValueError(f"{path}: variable line {line.strip()!r} is not 'number name type'")
        names.append(words[1].lower())
        types.append(words[2].lower())
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a variable is named twice")
    index += 1 + count
    if lines[index].strip().lower() != "values:":
        raise ValueError(f"{path}: no 'Values:' line after the variables")
    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: {len(words)} words of values, expected {points * (count + 1)} (truncated?)")
    values = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise ValueError(f"{path}: point {point} starts with {row[0]!r}")
        for column, word in enumerate(row[1:]):
            values[point, column] = _raw_number(path, word, complex_values)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: non-finite value")
    return {name: (kind, values[:, column]) for column, (name, kind) in enumerate(zip(names, types))}


def _raw_number(path, word, complex_values):
    try:
        if complex_values:
            real, imag = word.split(",")
            return complex(float(real), float(imag))
        return float(word)
    except ValueError:
        raise ValueError(f"{path}: value {word!r} is not a {'complex ' if complex_values else ''}number") from None


def node_voltages(raw, point=-1):
    """Plain node voltages at one point, by node name: voltage vectors named v(NODE) or NODE, less
    the devices' internal nodes (a '#' in the name, as the PSP's v(n.x1.nsg13_lv_nmos#gp))."""
    voltages = {}
    for name, (kind, values) in raw.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind != "voltage" or "#" in node or "(" in node or ")" in node or node in ("time", "frequency"):
            continue
        voltages[node] = float(values[point].real)
    if not voltages:
        raise ValueError("no node voltages")
    return voltages


def log_problems(log):
    """Lines of an ngspice log that void a run. A failed gmin or source stepping is only a note while
    a later method converges, and so is a singular matrix in the first Newton attempt of an
    operating point that a later stepping completes."""
    signs = ("error", "timestep too small", "aborted", "singular matrix", "no such vector", "failed", "warning: node")
    notes = ("gmin stepping failed", "source stepping failed")
    lines = log.splitlines()
    problems = []
    for index, line in enumerate(lines):
        lower = line.lower()
        if not any(sign in lower for sign in signs) or any(note in lower for note in notes):
            continue
        if "singular matrix" in lower and any("stepping completed" in later.lower() for later in lines[index + 1:]):
            continue
        problems.append(line.strip())
    return problems


# LOOP GAIN
def tian(v1, i1, v2, i2):
    """Loop gain from a voltage injection (v1, i1) and a current injection (v2, i2) at one break."""
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2))
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, gain):
    """(unity-gain frequency, phase margin in degrees, number of 0 dB crossings) at the first fall
    of |T| through 1; 180 + the phase unwrapped from the first point. Raises with no fall."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies do not rise")
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > LOW_PHASE:
        raise ValueError(f"T has {phase[0]:.1f} degrees at {frequency[0]:.3g} Hz: the loop reads inverted "
                         "(a probe's sign or the break is wrong)")
    above = level >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    falls = [index for index in crossings if above[index]]
    if not falls:
        raise ValueError(f"|T| does not fall through 0 dB between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz "
                         f"({level[0]:.1f} to {level[-1]:.1f} dB)")
    index = falls[0]
    logs = np.log10(frequency[index:index + 2])
    share = level[index] / (level[index] - level[index + 1])
    unity = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return float(unity), float(margin), len(crossings)


def differential(run_v, run_i, prefix, names):
    """Half-differences of the driving sides' voltages and the probe currents of both runs."""
    def half(raw, first, second):
        return (raw[first][1] - raw[second][1]) / 2
    nodes = [f"v({prefix}.{side})" for side in SIDES]
    currents = [f"i({name})" for name in names["dm_v"]]
    return (half(run_v, *nodes), half(run_v, *currents), half(run_i, *nodes), half(run_i, *currents))


def common_mode(run_v, run_i, prefix, names):
    node, current = f"v({prefix}.xota.{SINK_NET})", f"i({names['cm_v']})"
    return run_v[node][1], run_v[current][1], run_i[node][1], run_i[current][1]


def raw_vectors(path, wanted):
    """The AC raw file's frequency and the wanted vectors, by the names the write command gave."""
    raw = read_raw(path)
    out = {}
    for name in wanted + ["frequency"]:
        bare = name[2:-1] if name.startswith("v(") else name
        for key in (name, bare):
            if key in raw:
                out[name] = raw[key]
                break
        else:
            raise ValueError(f"{path}: no vector {name} (has {sorted(raw)[:8]}...)")
    return out


# HELD STATE
def split_nodes():
    """{node of a split netlist: the whole netlist's node it was cut from}."""
    nodes = {}
    for prefix in PATHS.values():
        nodes.update({f"{prefix}.{side}_ota": f"{prefix}.{side}" for side in SIDES})
        nodes[f"{prefix}.xota.{SINK_GATE}"] = f"{prefix}.xota.{SINK_NET}"
    return nodes


def with_split_nodes(voltages):
    """The held voltages of the whole netlist and of the split one's new nodes, which the
    zero-volt joins hold at the voltage of the node they were cut from."""
    split = split_nodes()
    taken = sorted(set(split) & set(voltages))
    if taken:
        raise ValueError(f"the whole netlist already has the split netlist's nodes {taken}")
    return {**voltages, **{node: voltages[whole] for node, whole in split.items()}}


def judged_nodes(split=True):
    """Nodes whose held voltage the AC operating point must keep: X, the outputs, the CMFB nodes
    and the beta array's bootstrapped switches' gates; with split, the breaks' new nodes too."""
    nodes = [f"xdut.{name}" for name in ("outpa", "outna", "outpb", "outnb")]
    for prefix in PATHS.values():
        nodes += [f"{prefix}.{side}" for side in SIDES] + [f"{prefix}.xota.{SINK_NET}"]
        nodes += [f"{prefix}.xsw.{switch}_g" for switch in ("xbbop", "xbbon", "xbbvp", "xbbvn")]
    return nodes + (list(split_nodes()) if split else [])


def check_held(window, vddd):
    """The held slot's state from the transient's last WINDOW: phase 1 up, phase 2 down, and the
    judged nodes still over the window. Returns the node voltages at the end and the drift."""
    voltages = node_voltages(window)
    times = window["time"][1]
    if len(times) < 2:
        raise ValueError("the transient kept fewer than two points of its hold")
    for node, high in (("xdut.ph1", True), ("xdut.ph1e", True), ("xdut.ph2", False), ("xdut.ph2e", False)):
        if node not in voltages:
            raise ValueError(f"the transient has no node {node}")
        level = voltages[node] / vddd
        if (level < PHASE_HIGH) if high else (level > PHASE_LOW):
            raise ValueError(f"{node} ends at {voltages[node]:.3f} V, not {'high' if high else 'low'}: the held slot is not A-active")
    drift = 0.0
    for node in judged_nodes(split=False):
        if f"v({node})" not in window:
            raise ValueError(f"the transient has no node {node}")
        values = window[f"v({node})"][1]
        drift = max(drift, float(np.max(values) - np.min(values)))
    if drift > SETTLED:
        raise ValueError(f"the judged nodes still move {drift * 1e3:.2f} mV over the last {WINDOW * 1e9:.0f} ns of the hold")
    return voltages, drift


def check_op(op, voltages):
    """The AC deck's operating point against the held voltages: the judged nodes within
    HOLD_TOLERANCE and their pins' currents within PIN_LIMIT (raises otherwise). Returns the
    largest error and pin current on the judged nodes, and the node whose pin carries most."""
    point = node_voltages(op, 0)
    missing = sorted(set(voltages) - set(point))
    if missing:
        raise ValueError(f"{len(missing)} held nodes are missing from the operating point, e.g. {missing[:3]}")
    currents = pin_currents(op, voltages)
    worst_error = worst_current = 0.0
    for node in judged_nodes():
        if node not in point:
            raise ValueError(f"the operating point has no node {node}")
        error = abs(point[node] - voltages[node])
        if error > HOLD_TOLERANCE:
            raise ValueError(f"{node} sits at {point[node]:.4f} V in the AC deck, {voltages[node]:.4f} V held")
        if abs(currents[node]) > PIN_LIMIT:
            raise ValueError(f"the pin on {node} carries {currents[node] * 1e9:.1f} nA: the held state is not at rest there")
        worst_error = max(worst_error, error)
        worst_current = max(worst_current, abs(currents[node]))
    busiest = max(currents, key=lambda node: abs(currents[node]))
    return worst_error, worst_current, busiest, currents[busiest]


# BENCH
def measure_code(folder, header, netlists, code, vddd):
    """Figures of one code: the held state's checks and every loop's margin. netlists holds the
    whole cells and top, then the split ones."""
    cells, top, split_cells, split_top = netlists
    folder.mkdir(parents=True, exist_ok=True)
    held = folder / "held.raw"
    run_deck(folder, "tran", tran_deck(header, cells, top, code, held), log_problems)
    window = read_raw(held)
    stop = stop_time()
    if window["time"][1][-1] < stop * 0.999:
        raise ValueError(f"the transient stopped at {window['time'][1][-1]:.4g} s of {stop:.4g} s")
    voltages, drift = check_held(window, vddd)
    voltages = with_split_nodes(voltages)
    figures = {f"hold_drift_mv_c{code}": drift * 1e3}
    for path, prefix in PATHS.items():
        letter = path.lower()
        outp, outn = voltages[f"xdut.outp{letter}"], voltages[f"xdut.outn{letter}"]
        figures[f"out_cm_{ROLE[path]}_c{code}"] = (outp + outn) / 2
        figures[f"out_dm_mv_{ROLE[path]}_c{code}"] = (outp - outn) * 1e3
        figures[f"x_cm_{ROLE[path]}_c{code}"] = (voltages[f"{prefix}.xp"] + voltages[f"{prefix}.xn"]) / 2
        figures[f"cmfb_v_{ROLE[path]}_c{code}"] = voltages[f"{prefix}.xota.{SINK_NET}"]
        figures[f"beta_gate_v_{ROLE[path]}_c{code}"] = min(voltages[f"{prefix}.xsw.{switch}_g"] for switch in CLOSED[path])

    run_deck(folder, "ac", ac_deck(header, split_cells, split_top, code, voltages, folder), log_problems)
    error, current, busiest, busiest_current = check_op(read_raw(folder / "op.raw"), voltages)
    figures[f"op_err_mv_c{code}"] = error * 1e3
    figures[f"pin_na_c{code}"] = current * 1e9

    wanted = probe_vectors()
    runs = {name: raw_vectors(folder / f"ac_{name}.raw", wanted) for name, _ in ac_runs()}
    for path, prefix in PATHS.items():
        letter, names, role = path.lower(), probe_names(path), ROLE[path]
        frequency = runs[f"dm_v_{letter}"]["frequency"][1].real
        for loop, pick, key in (("dm", differential, ""), ("cm", common_mode, "cmfb_")):
            run_v, run_i = runs[f"{loop}_v_{letter}"], runs[f"{loop}_i_{letter}"]
            if np.any(run_i["frequency"][1].real != frequency):
                raise ValueError(f"the AC runs of {path} do not share their frequencies")
            gain = tian(*pick(run_v, run_i, prefix, names))
            unity, margin, crossings = phase_margin(frequency, gain)
            figures[f"{key}pm_deg_{role}_c{code}"] = margin
            figures[f"{key}ugf_mhz_{role}_c{code}"] = unity / 1e6
            figures[f"{key}loop_gain_db_{role}_c{code}"] = 20 * math.log10(abs(gain[0]))
            figures[f"{key}crossings_{role}_c{code}"] = crossings
            np.savetxt(folder / f"t_{loop}_{role}.txt", np.column_stack((frequency, gain.real, gain.imag)),
                       header="frequency_hz re_T im_T")
    return figures, (busiest, busiest_current)


def children_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vddd = float(os.environ["SIGNOFF_VDDD"])
    began = time.process_time()
    figures = {}
    try:
        split_cells, split_top, moved = write_netlists(folder, os.environ["SIGNOFF_NETLIST"])
        netlists = (os.environ["SIGNOFF_NETLIST"], ROOT / "spice" / "vouch_notch.spice", split_cells, split_top)
        figures["sink_fingers"] = moved
        for code in CODES:
            found, (busiest, current) = measure_code(folder / f"code{code}", header, netlists, code, vddd)
            figures.update(found)
            print(f"* code {code}: of all pins, the one on {busiest} carries most at the AC deck's operating point, "
                  f"{current * 1e9:.0f} nA")
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"ota_loop: {error}")

    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"ota_loop: {name} is {value}")
        print(f"{name} = {value:.6g}")
    differential_margins = [value for name, value in figures.items() if name.startswith("pm_deg_")]
    common_margins = [value for name, value in figures.items() if name.startswith("cmfb_pm_deg_")]
    if len(differential_margins) != 2 * len(CODES) or len(common_margins) != 2 * len(CODES):
        sys.exit("ota_loop: a case has no margin")
    print(f"pm_deg = {min(differential_margins):.6g}")
    print(f"cmfb_pm_deg = {min(common_margins):.6g}")
    print(f"ota_loop_cpu_s = {time.process_time() - began + children_seconds():.1f}")


if __name__ == "__main__":
    main()
