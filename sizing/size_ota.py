import numpy as np

import gmid

SIZING_CORNER = "ss_hot"
CHECK_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FINGER_MAX = 10.0                          # um per finger

# MAIN CURRENTS (uA, mirrored from 5 uA at IBIAS)
I_INPUT = 65.0                             # gm 1.3 mS at gm/ID 20
I_FOLD = 30.0                              # cascode branch, below the input current
I_TOP = I_INPUT + I_FOLD
I_AUX = 4.0                                # per side of each boost amplifier
I_BIAS = 5.0                               # IBIAS share

# name: type, drain current uA, gm/ID target, L um, |VDS| of the table
DEVICES = {
    "input":       ("nmos", I_INPUT, 20, 0.5, 0.6),
    "tail":        ("nmos", 2 * I_INPUT, 14, 1.0, 0.15),
    "top":         ("pmos", I_TOP, 13, 0.5, 0.15),
    "pcascode":    ("pmos", I_FOLD, 15, 0.25, 0.3),
    "ncascode":    ("nmos", I_FOLD, 18, 0.25, 0.3),
    "sink":        ("nmos", I_FOLD, 13, 0.5, 0.15),
    "auxn_input":  ("pmos", I_AUX, 9, 1.0, 0.15),
    "auxn_load":   ("nmos", I_AUX, 12, 2.0, 0.3),
    "auxp_input":  ("nmos", I_AUX, 10, 1.0, 0.15),
    "auxp_load":   ("pmos", I_AUX, 12, 1.0, 0.3),
    "bias_n":      ("nmos", I_BIAS, 14, 1.0, 0.15),
    "bias_p":      ("pmos", I_BIAS, 12, 1.0, 0.3),
}


def curve(table, length, vds):
    rows = table[(np.isclose(table[:, 0], length)) & (np.isclose(table[:, 1], vds))]
    return rows[np.argsort(rows[:, 3])]        # by ID/W


def at_density(rows, density):
    """Interpolate every column at a given ID/W."""
    x = np.log(rows[:, 3])
    return {name: np.interp(np.log(density), x, rows[:, k])
            for k, name in [(2, "vgs"), (4, "gm_id"), (5, "gm_gds"), (6, "ft")]}


def junctions(width, fingers):
    """Drain and source areas (um2) and perimeters (um) of a straight finger row."""
    wf = width / fingers
    drains, sources = (fingers + 1) // 2, fingers // 2 + 1
    inner = 0.38 if fingers > 1 else 0.34
    ad = drains * wf * inner
    as_ = (sources - 2) * wf * 0.38 + 2 * wf * 0.34 if fingers > 1 else wf * 0.34
    return ad, as_, 2 * (ad / wf * 1 + drains * wf), 2 * (as_ / wf * 1 + sources * wf)


def size(name):
    kind, current, target, length, vds = DEVICES[name]
    rows = curve(gmid.load(kind, SIZING_CORNER), length, vds)
    order = np.argsort(rows[:, 4])
    density = np.interp(target, rows[order, 4], rows[order, 3])
    width = round(current * 1e-6 / density * 10) / 10
    fingers = max(1, int(np.ceil(width / FINGER_MAX)))
    width = round(width / fingers * 10) / 10 * fingers
    return kind, current, length, width, fingers


def main():
    print(f"{'device':12s} {'type':4s} {'I uA':>6s} {'L':>5s} {'W':>6s} {'ng':>3s}  "
          + "  ".join(f"{c}: vgs gm/ID gm/gds" for c in CHECK_CORNERS))
    for name in DEVICES:
        kind, current, length, width, fingers = size(name)
        density = current * 1e-6 / width
        checks = []
        for corner in CHECK_CORNERS:
            point = at_density(curve(gmid.load(kind, corner), length, DEVICES[name][4]), density)
            checks.append(f"{point['vgs']:.3f} {point['gm_id']:5.1f} {point['gm_gds']:5.0f}")
        print(f"{name:12s} {kind:4s} {current:6.1f} {length:5.2f} {width:6.1f} {fingers:3d}  " + "  ".join(checks))
        ad, as_, pd, ps = junctions(width, fingers)
        print(f"    w={width:g}u l={length:g}u ng={fingers} ad={ad:.3g}p as={as_:.3g}p pd={pd:.3g}u ps={ps:.3g}u")
    gm_input = I_INPUT * 1e-6 * at_density(curve(gmid.load("nmos", SIZING_CORNER), 0.5, 0.6),
                                           I_INPUT * 1e-6 / size("input")[3])["gm_id"]
    print(f"input gm at {SIZING_CORNER} = {gm_input * 1e3:.2f} mS")
    print(f"supply current = {2 * I_TOP + 4 * 2 * I_AUX + 2 * 6.0 + 6 * I_BIAS:.0f} uA (nominal mirror ratios)")


if __name__ == "__main__":
    main()
