ota_step: path A active at code 55 with path B correcting, A's output steps 0.4 V differential
.param vdd=1.2 vddd=1.2
.param slot=125n
* A's active slot 8 is held this much longer to find the value that the step settles to
.param hold=2u
* differential input sampled for B's slot 7, then for A's slot 8
.param vin0=-0.29 vin1=0.28

* SUPPLIES AND REFERENCES
VDDA vdda_s 0 {vdd}
RDDA vdda_s VDDA 1
VDDD vddd_s 0 {vddd}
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
* The input moves in the gap after phase 1 falls in slot 7
VIP inp_s 0 PWL(0 {0.55+vin0/2} {7*slot+2n} {0.55+vin0/2} {7*slot+4n} {0.55+vin1/2})
VIN inn_s 0 PWL(0 {0.55-vin0/2} {7*slot+2n} {0.55-vin0/2} {7*slot+4n} {0.55-vin1/2})
RIP inp_s INP 1k
RIN inn_s INN 1k
CIP INP 0 2p
CIN INN 0 2p

* PHASES
* Phase 1 in even slots (A active), phase 2 in odd slots; early edges for the top plates.
* Slots 0 to 7 run as usual; phase 1 of slot 8 then stays high for the hold, and the
* phases stand still, so the slot-end value and the held value come from one run
VP1E PH1E P1EH PULSE(0 {vddd} 3n 0.2n 0.2n {slot-2.95n} {2*slot} 4)
VP1EH P1EH 0 PULSE(0 {vddd} {8*slot+3n} 0.2n 0.2n {slot-2.95n+hold} {4*slot+hold} 1)
VP1 PH1 P1H PULSE(0 {vddd} 4.5n 0.2n 0.2n {slot-3.2n} {2*slot} 4)
VP1H P1H 0 PULSE(0 {vddd} {8*slot+4.5n} 0.2n 0.2n {slot-3.2n+hold} {4*slot+hold} 1)
VP2E PH2E 0 PULSE(0 {vddd} {slot+3n} 0.2n 0.2n {slot-2.95n} {2*slot} 4)
VP2 PH2 0 PULSE(0 {vddd} {slot+4.5n} 0.2n 0.2n {slot-3.2n} {2*slot} 4)
* Integrators held at zero until slot 7 while both CMFB loops settle
VRST RST 0 PWL(0 {vddd} {7*slot+1n} {vddd} {7*slot+1.2n} 0)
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

.control
set num_threads=1
save v(OAP) v(OAN) v(OBP) v(OBN) i(VDDA)
* slot 8 runs from 1000 ns to 1125 ns; its phase 1 now ends at 3125 ns
tran 0.1n 3130n 0 0.5n

* STEP AND SETTLING
* The held value is the reference: a tail that outlasts the slot shows as a settling
* time beyond 125 ns and as a slot-end error
let vd = v(OAP) - v(OAN)
let vq = v(OBP) - v(OBN)
meas tran vstart find vd at=1000n
meas tran vfinal find vd at=1124n
meas tran vmid find vd at=2124n
meas tran vheld find vd at=3124n
let step_v = vheld - vstart
* last sample outside the band; a step that never settles reads as the whole hold
let outside = (abs(vd - vheld) gt 2e-4) * (time ge 1000n) * (time le 3124n)
let tlast = vecmax(outside * time)
let settle_ns = (tlast - 1000n) * 1e9
let slot_end_err_mv = (vfinal - vheld) * 1e3
* drift of the held value over its last microsecond (leakage into X or C_F)
let held_drift_mv = (vheld - vmid) * 1e3
meas tran vq_final find vq at=1124n
let out_b_v = vq_final
meas tran idd avg i(VDDA) from=500n to=750n
let ota_ua = -idd * 1e6 / 2
print step_v settle_ns slot_end_err_mv held_drift_mv out_b_v ota_ua
.endc
.end
