"""Size the dither pair of vn_comp from ngspice threshold ramps."""

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_hot": ("ss", "wcs", 1.08, 85),
    "ss_cold": ("ss", "wcs", 1.08, -20),
    "ff_cold": ("ff", "bcs", 1.32, -20),
}

# RAMP
# 10 ns clock, +-40 mV differential over 160 decisions (0.5 mV a decision),
# the ramp drives INP/INN through 1 kOhm into 2 pF as the OTA outputs would
PERIOD = 10e-9
T_RISE = 4.6e-9
SPAN = 0.08
T_RAMP = 1600e-9

DECK = """* vn_comp threshold ramp
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerCAP.lib cap_{cap}
.lib {models}/cornerRES.lib res_{cap}
.include {comp}
.temp {temp}
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vck ck0 0 pulse(0 {vdd} 4.5n 0.2n 0.2n 4.8n 10n)
Rck ck0 ck 50
Vp inp0 0 pwl(0 {p0} 5n {p0} {t_end} {p1})
Vn inn0 0 pwl(0 {n0} 5n {n0} {t_end} {n1})
Rp inp0 inp 1k
Rn inn0 inn 1k
Cp inp 0 2p
Cn inn 0 2p
Vdp dp0 0 {dp}
Vdn dn0 0 {dn}
Rdp dp0 dp 50
Rdn dn0 dn 50
X1 vdd 0 inp inn dp dn ck q qb vn_comp
Cq q 0 10f
Cqb qb 0 10f
.control
set num_threads=1
tran 0.1n {t_stop}
let h = v(vdd)[0]/2
meas tran tq when v(q)=$&h {edge}=1 td=20n
print tq
.endc
.end
"""


def threshold(corner, dither_w, swap, upward, workdir):
    """Differential input (mV) at which Q first changes, and the decision time (ns)."""
    process, cap, vdd, temp = CORNERS[corner]
    text = (ROOT / "spice/vn_comp.spice").read_text()
    text = re.sub(r"(XMD[12] \S+ \S+ T VSS sg13_lv_nmos w=)[0-9.]+u", rf"\g<1>{dither_w}u", text)
    comp = Path(workdir) / "vn_comp.spice"
    comp.write_text(text)
    low, high = 0.55 - SPAN / 2, 0.55 + SPAN / 2
    p0, p1 = (low, high) if upward else (high, low)
    deck = DECK.format(
        models=MODELS, process=process, cap=cap, comp=comp, temp=temp, vdd=vdd,
        p0=p0, p1=p1, n0=p1, n1=p0, t_end=5e-9 + T_RAMP, t_stop=T_RAMP + 10e-9,
        dp=0.25 if swap else 0.85, dn=0.85 if swap else 0.25,
        edge="rise" if upward else "fall",
    )
    path = Path(workdir) / "ramp.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, env=env,
                         capture_output=True, text=True, check=True)
    found = re.search(r"^tq = ([-+0-9.e]+)", run.stdout, re.M)
    if not found:
        raise RuntimeError(f"no decision in the ramp at {corner}")
    t_q = float(found.group(1))
    t_clock = T_RISE + PERIOD * ((t_q - T_RISE) // PERIOD)
    step = 2 * SPAN * (t_clock - 5e-9) / T_RAMP
    vin = -SPAN + step if upward else SPAN - step
    return 1e3 * vin, 1e9 * (t_q - t_clock)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--widths", default="0.15,0.3,0.45,0.6")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as workdir:
        (Path(workdir) / ".spiceinit").write_text(SPICEINIT.read_text())
        for width in (float(w) for w in args.widths.split(",")):
            plus, _ = threshold(args.corner, width, False, True, workdir)
            minus, _ = threshold(args.corner, width, True, True, workdir)
            down, t_dec = threshold(args.corner, width, False, False, workdir)
            print(f"w_um = {width}  shift_mv = {(minus - plus) / 2:.2f}  "
                  f"threshold_mv = {plus:.2f} {minus:.2f}  "
                  f"hysteresis_mv = {plus - down:.2f}  decision_ns = {t_dec:.3f}")


if __name__ == "__main__":
    main()
