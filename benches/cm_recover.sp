cm_recover: both OTAs in the pair of ota_step recover their output common mode from rail charge, phases running, RST low
.param vdd=1.2 vddd=1.2
.param slot=125n
* start state of the case: CMFB node and outputs at VSS (0) or VDDA (1)
.param cmfb_high=0 out_high=0

* SUPPLIES AND REFERENCES
* Both references at VCM: without comparators the DAC would integrate its static decision
* into a differential ramp; at VCM it moves no charge, as the real DAC moves no common mode
VDDA vdda_s 0 {vdd}
RDDA vdda_s VDDA 1
VDDD vddd_s 0 {vddd}
RDDD vddd_s VDDD 1
VCMS vcm_s 0 0.55
RCM vcm_s VCM 50
VRP vrefp_s 0 0.55
RRP vrefp_s VREFP 50
VRN vrefn_s 0 0.55
RRN vrefn_s VREFN 50
IBS 0 IBIAS 10u
RBS IBIAS 0 1meg

* INPUT AT ITS COMMON MODE
VIP inp_s 0 0.55
VIN inn_s 0 0.55
RIP inp_s INP 1k
RIN inn_s INN 1k
CIP INP 0 2p
CIN INN 0 2p

* PHASES
* Phase 1 in even slots (A active), phase 2 in odd slots, from the first slot on
VP1E PH1E 0 PULSE(0 {vddd} 3n 0.2n 0.2n {slot-2.95n} {2*slot})
VP1 PH1 0 PULSE(0 {vddd} 4.5n 0.2n 0.2n {slot-3.2n} {2*slot})
VP2E PH2E 0 PULSE(0 {vddd} {slot+3n} 0.2n 0.2n {slot-2.95n} {2*slot})
VP2 PH2 0 PULSE(0 {vddd} {slot+4.5n} 0.2n 0.2n {slot-3.2n} {2*slot})
* RST low throughout: no hold, no integrator reset, only the SC loop acts
VRST RST 0 0
VTIE LO 0 0
VHI HI 0 {vddd}

* PATH A (OTH straight)
XOA VDDA 0 XAN XAP OAP OAN VCM IBIAS PH1 PH2 RST vn_ota
XBA XAP XAN OAP OAN TAP TAN DAP DAN IAP1 IAN1 IAP2 IAN2 BDAP BDAN BBAP BBAN
+ HI HI HI LO HI HI VREFP VDDD 0 vn_capbank
XSA XAP XAN OAP OAN TAP TAN DAP DAN IAP1 IAN1 IAP2 IAN2 BDAP BDAN BBAP BBAN INP INN OBP OBN
+ VREFP VREFN VCM PH1 PH1E PH2 PH2E HI HI LO LO LO RST DPA DNA DOUTA VDDD 0 vn_sc

* PATH B (OTH crossed)
XOB VDDA 0 XBN XBP OBP OBN VCM IBIAS PH2 PH1 RST vn_ota
XBB XBP XBN OBP OBN TBP TBN DBP DBN IBP1 IBN1 IBP2 IBN2 BDBP BDBN BBBP BBBN
+ HI HI HI LO HI HI VREFP VDDD 0 vn_capbank
XSB XBP XBN OBP OBN TBP TBN DBP DBN IBP1 IBN1 IBP2 IBN2 BDBP BDBN BBBP BBBN INP INN OAN OAP
+ VREFP VREFN VCM PH2 PH2E PH1 PH1E HI LO LO LO LO RST DPB DNB DOUTB VDDD 0 vn_sc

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
* CMFB nodes and outputs at a rail; X follows its output, as reset leaves C_F empty
.ic v(xoa.cmfb)={cmfb_high*vdd} v(xob.cmfb)={cmfb_high*vdd}
.ic v(OAP)={out_high*vdd} v(OAN)={out_high*vdd} v(OBP)={out_high*vdd} v(OBN)={out_high*vdd}
.ic v(XAP)={out_high*vdd} v(XAN)={out_high*vdd} v(XBP)={out_high*vdd} v(XBN)={out_high*vdd}

.control
set num_threads=1
save v(OAP) v(OAN) v(OBP) v(OBN) v(VCM)
let worst = 0
let worst_settle = 0
let failures = 0
foreach case 1 2 3 4
  if $case = 1
    alterparam cmfb_high=0
    alterparam out_high=0
    set name = cmfb_low_out_low
  end
  if $case = 2
    alterparam out_high=1
    set name = cmfb_low_out_high
  end
  if $case = 3
    alterparam cmfb_high=1
    alterparam out_high=0
    set name = cmfb_high_out_low
  end
  if $case = 4
    alterparam out_high=1
    set name = cmfb_high_out_high
  end
  reset
  tran 0.5n 4u 0 5n

* SLOT-END COMMON MODE
* Judged 1 to 3 ns before each slot ends, where the comparator samples; the switching
* edges of the slot's start are left out. Uniform points make every window hold some
  let cm_a = (v(OAP) + v(OAN))/2 - v(VCM)
  let cm_b = (v(OBP) + v(OBN))/2 - v(VCM)
  linearize cm_a cm_b
  let slot = 125n
  let phase = time - slot*floor(time/slot + 1e-6)
  let window = (phase ge slot - 3n) * (phase le slot - 1n)
  let outside = window * ((abs(cm_a) gt 0.01) + (abs(cm_b) gt 0.01) gt 0)
  let slots = ceil(vecmax(outside * time)/slot - 1e-6)
  let last = length(time) - 3
  let err_a = cm_a[last] * 1e3
  let err_b = cm_b[last] * 1e3
* the same against the level each output ends at, which leaves out the static error
  let away = window * ((abs(cm_a - cm_a[last]) gt 0.01) + (abs(cm_b - cm_b[last]) gt 0.01) gt 0)
  let settle = ceil(vecmax(away * time)/slot - 1e-6)
  let reached = 1
  if vecmax(window * time) lt 3.99u
    let reached = 0
  end
  if reached
    echo "cm_recover_slots_$name = $&slots"
    echo "cm_settle_slots_$name = $&settle"
    echo "cm_err_a_mv_$name = $&err_a"
    echo "cm_err_b_mv_$name = $&err_b"
    if slots gt worst
      let worst = slots
    end
    if settle gt worst_settle
      let worst_settle = settle
    end
  else
    echo "cm_recover_slots_$name = failed"
    let failures = failures + 1
  end
end

* WORST OVER THE CASES
* A run that stops early voids the row; one still outside in its last slot reads 32, the
* whole lead-in of the whole-circuit run
if failures = 0
  echo "cm_recover_slots = $&worst"
  echo "cm_settle_slots = $&worst_settle"
else
  echo "Error: a case stopped before its last slot"
  echo "cm_recover_slots = failed"
end
.endc
.end
