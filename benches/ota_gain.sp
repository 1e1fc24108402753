ota_gain: DC differential gain of one OTA over the output swing of code 55, SC CMFB running
.param vdd=1.2 vddd=1.2
.param slot=125n
* input ramp: settle, walk the output to +swing, then across to -swing
.param swing=0.62 tsettle=1.5u tup=2u tdown=8u

* SUPPLIES AND REFERENCES
VDDA vdda_s 0 {vdd}
RDDA vdda_s VDDA 1
VCMS vcm_s 0 0.55
RCM vcm_s VCM 50
* One OTA takes its 5 uA share of the IP's 10 uA, as in the pair
IBS 0 IBIAS 5u
RBS IBIAS 0 2meg

* PHASES
* Phase 1 in even slots, phase 2 in odd slots: they clock the SC CMFB as in operation
VP1 PH1 0 PULSE(0 {vddd} 4.5n 0.2n 0.2n {slot-3.2n} {2*slot})
VP2 PH2 0 PULSE(0 {vddd} {slot+4.5n} 0.2n 0.2n {slot-3.2n} {2*slot})
* the common-mode hold for the first two slots brings the CMFB node near its level
VRST RST 0 PWL(0 {vddd} {2*slot+1n} {vddd} {2*slot+1.2n} 0)

* SLOW RAMP, LOOP CLOSED BY KIT CAPACITORS
* C_in = C_F = 41 units (2.05 pF) of cap_cmim, no DC load on the outputs, so the gain is the
* OTA's with its CMFB; the output follows the input inverted, and the OTA's own input
* (X_N - X_P) against its output gives the gain along the swing
VDP dp_s 0 PWL(0 0.55 {tsettle} 0.55 {tsettle+tup} {0.55-swing/2} {tsettle+tup+tdown} {0.55+swing/2})
VDN dn_s 0 PWL(0 0.55 {tsettle} 0.55 {tsettle+tup} {0.55+swing/2} {tsettle+tup+tdown} {0.55-swing/2})
RDP dp_s DP 1k
RDN dn_s DN 1k
XCIP DP XP cap_cmim w=36.9u l=36.9u
XCIN DN XN cap_cmim w=36.9u l=36.9u
XCFP XP OUTP cap_cmim w=36.9u l=36.9u
XCFN XN OUTN cap_cmim w=36.9u l=36.9u
XO VDDA 0 XN XP OUTP OUTN VCM IBIAS PH1 PH2 RST vn_ota

* COMPARATOR INPUTS AND WIRES
XwP OUTP 0 cparasitic c=25f
XwN OUTN 0 cparasitic c=25f
XwXP XP 0 cparasitic c=10f
XwXN XN 0 cparasitic c=10f

* START STATE
* X and the outputs at VCM, C_in and C_F empty
.ic v(XP)=0.55 v(XN)=0.55 v(OUTP)=0.55 v(OUTN)=0.55

.control
set num_threads=1
save v(XP) v(XN) v(OUTP) v(OUTN) v(VCM)
tran 1n 11.5u 0 5n

* SAMPLES
* The phases switch only in the first 5 ns of a slot: points from 30 ns to 124 ns into each
* slot of the falling walk, after 0.3 us for the turn, are quiet
let vo = v(OUTP) - v(OUTN)
let vi = v(XN) - v(XP)
let cm = (v(OUTP) + v(OUTN))/2 - v(VCM)
linearize vo vi cm
let slot = 125n
let phase = time - slot*floor(time/slot + 1e-6)
let quiet = (phase ge 30n) * (phase le 124n) * (time ge 3.8u) * (time le 11.5u)
let top = vecmax(quiet * vo)
let bottom = vecmin(quiet * vo)
let cm_mv = vecmax(quiet * abs(cm)) * 1e3

* LOCAL GAIN
* Least-squares slope of vo against vi over 0.1 V of output around each centre,
* centres every 30 mV from -0.51 V to +0.51 V differential
let gain_db_min = 1e3
let fewest = 1e6
let c = -0.51
while c lt 0.5151
  let w = quiet * (abs(vo - c) le 0.05)
  let n = mean(w) * length(w)
  let mx = mean(w * vi) * length(w) / n
  let my = mean(w * vo) * length(w) / n
  let sxx = mean(w * (vi - mx) * (vi - mx)) * length(w)
  let sxy = mean(w * (vi - mx) * (vo - my)) * length(w)
  let g = db(sxy / sxx)
  if g lt gain_db_min
    let gain_db_min = g
  end
  if n lt fewest
    let fewest = n
  end
  if abs(c) lt 0.001
    let gain_db_mid = g
  end
  let c = c + 0.03
end
let points_min = fewest
* a walk that falls short of the swing, or a window nearly empty, voids the figures
if (top gt 0.565) * (bottom lt -0.565) * (fewest ge 50)
  print gain_db_mid gain_db_min cm_mv top bottom points_min
else
  echo "Error: the output walked only from $&top V to $&bottom V ($&fewest points in a window)"
  echo "gain_db_mid = failed"
  echo "gain_db_min = failed"
end
.endc
.end
