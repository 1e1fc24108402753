mismatch: the charge that C_in and C_beta of each path move into C_F, codes 0, 32 and 55
.param vdd=1.2 vddd=1.2
.param slot=125n
* steps: input X and other-path output V, differential
.param xin=0.3 voth=0.2

* SUPPLIES AND REFERENCES
VDDA vdda_s 0 {vdd}
RDDA vdda_s VDDA 1
VDDD vddd_s 0 {vddd}
RDDD vddd_s VDDD 1
VCMS vcm_s 0 0.55
RCM vcm_s VCM 50
* Both references at VCM: the DAC's charge would land in the reset slots, and at the slow
* corners the reset switch (about 30 kOhm on 2 pF) leaves tens of millivolts of it
VRP vrefp_s 0 0.55
RRP vrefp_s VREFP 50
VRN vrefn_s 0 0.55
RRN vrefn_s VREFN 50
IBS 0 IBIAS 10u
RBS IBIAS 0 1meg

* PHASES
* Phase 1 in even slots (A active), phase 2 in odd slots; early edges for the top plates
VP1E PH1E 0 PULSE(0 {vddd} 3n 0.2n 0.2n {slot-2.95n} {2*slot})
VP1 PH1 0 PULSE(0 {vddd} 4.5n 0.2n 0.2n {slot-3.2n} {2*slot})
VP2E PH2E 0 PULSE(0 {vddd} {slot+3n} 0.2n 0.2n {slot-2.95n} {2*slot})
VP2 PH2 0 PULSE(0 {vddd} {slot+4.5n} 0.2n 0.2n {slot-3.2n} {2*slot})
VTIE LO 0 0
VHI HI 0 {vddd}

* RESETS
* Each integrator is reset through its correction slot (X at VREFP, OUT at VCM, C_F as in
* operation) and released for its active slot: every active slot from slot 8 on moves one
* known charge into C_F from that state. The common-mode hold acts in the first two
* slots only; the SC loops then settle for six (the held level is open loop, and a
* mismatch sample can leave it a few hundred millivolts off)
VRSTO RSTO 0 PWL(0 {vddd} {2*slot+1n} {vddd} {2*slot+1.2n} 0)
VRSTA RSTA 0 PULSE({vddd} 0 {8*slot+1n} 0.2n 0.2n {slot-0.2n} {2*slot})
VRSTB RSTB 0 PULSE({vddd} 0 {9*slot+1n} 0.2n 0.2n {slot-0.2n} {2*slot})

* STIMULUS
* Each path has its own sources, B's one slot behind A's. Per code, four active slots:
* input +X, -X, then other-path output +V, -V; each value stands from the start of the
* correction slot, where the input is sampled, to the end of the active slot. The
* differences of the +/- pairs cancel the offsets
VXPA xpa_s 0 PWL(0 0.55 {slot+2n} 0.55 {slot+4n} {0.55+xin/2} {3*slot+2n} {0.55+xin/2} {3*slot+4n} {0.55-xin/2}
+ {5*slot+2n} {0.55-xin/2} {5*slot+4n} 0.55 {9*slot+2n} 0.55 {9*slot+4n} {0.55+xin/2}) r={slot+4n} td={6*slot}
VXNA xna_s 0 PWL(0 0.55 {slot+2n} 0.55 {slot+4n} {0.55-xin/2} {3*slot+2n} {0.55-xin/2} {3*slot+4n} {0.55+xin/2}
+ {5*slot+2n} {0.55+xin/2} {5*slot+4n} 0.55 {9*slot+2n} 0.55 {9*slot+4n} {0.55-xin/2}) r={slot+4n} td={6*slot}
VOPA opa_s 0 PWL(0 0.55 {slot+4n} 0.55 {5*slot+2n} 0.55 {5*slot+4n} {0.55+voth/2} {7*slot+2n} {0.55+voth/2}
+ {7*slot+4n} {0.55-voth/2} {9*slot+2n} {0.55-voth/2} {9*slot+4n} 0.55) r={slot+4n} td={6*slot}
VONA ona_s 0 PWL(0 0.55 {slot+4n} 0.55 {5*slot+2n} 0.55 {5*slot+4n} {0.55-voth/2} {7*slot+2n} {0.55-voth/2}
+ {7*slot+4n} {0.55+voth/2} {9*slot+2n} {0.55+voth/2} {9*slot+4n} 0.55) r={slot+4n} td={6*slot}
VXPB xpb_s 0 PWL(0 0.55 {slot+2n} 0.55 {slot+4n} {0.55+xin/2} {3*slot+2n} {0.55+xin/2} {3*slot+4n} {0.55-xin/2}
+ {5*slot+2n} {0.55-xin/2} {5*slot+4n} 0.55 {9*slot+2n} 0.55 {9*slot+4n} {0.55+xin/2}) r={slot+4n} td={7*slot}
VXNB xnb_s 0 PWL(0 0.55 {slot+2n} 0.55 {slot+4n} {0.55-xin/2} {3*slot+2n} {0.55-xin/2} {3*slot+4n} {0.55+xin/2}
+ {5*slot+2n} {0.55+xin/2} {5*slot+4n} 0.55 {9*slot+2n} 0.55 {9*slot+4n} {0.55-xin/2}) r={slot+4n} td={7*slot}
VOPB opb_s 0 PWL(0 0.55 {slot+4n} 0.55 {5*slot+2n} 0.55 {5*slot+4n} {0.55+voth/2} {7*slot+2n} {0.55+voth/2}
+ {7*slot+4n} {0.55-voth/2} {9*slot+2n} {0.55-voth/2} {9*slot+4n} 0.55) r={slot+4n} td={7*slot}
VONB onb_s 0 PWL(0 0.55 {slot+4n} 0.55 {5*slot+2n} 0.55 {5*slot+4n} {0.55-voth/2} {7*slot+2n} {0.55-voth/2}
+ {7*slot+4n} {0.55+voth/2} {9*slot+2n} {0.55+voth/2} {9*slot+4n} 0.55) r={slot+4n} td={7*slot}
RXPA xpa_s XPA 1k
RXNA xna_s XNA 1k
CXPA XPA 0 2p
CXNA XNA 0 2p
RXPB xpb_s XPB 1k
RXNB xnb_s XNB 1k
CXPB XPB 0 2p
CXNB XNB 0 2p
* the other path's output, as an OTA output of about 100 Ohm
ROPA opa_s OPA 100
RONA ona_s ONA 100
ROPB opb_s OPB 100
RONB onb_s ONB 100

* CODES
* 0 for the first four active slots, then 32, then 55 (bits 0, 1, 2 and 4 join bit 5)
VC5A C5A 0 PWL(0 0 {9*slot+2n} 0 {9*slot+2.2n} {vddd}) td={6*slot}
VCLA CLA 0 PWL(0 0 {17*slot+2n} 0 {17*slot+2.2n} {vddd}) td={6*slot}
VC5B C5B 0 PWL(0 0 {9*slot+2n} 0 {9*slot+2.2n} {vddd}) td={7*slot}
VCLB CLB 0 PWL(0 0 {17*slot+2n} 0 {17*slot+2.2n} {vddd}) td={7*slot}

* PATH A
XOA VDDA 0 XAN XAP OAP OAN VCM IBIAS PH1 PH2 RSTO vn_ota
XBA XAP XAN OAP OAN TAP TAN DAP DAN IAP1 IAN1 IAP2 IAN2 BDAP BDAN BBAP BBAN
+ CLA CLA CLA LO CLA C5A VREFP VDDD 0 vn_capbank
XSA XAP XAN OAP OAN TAP TAN DAP DAN IAP1 IAN1 IAP2 IAN2 BDAP BDAN BBAP BBAN XPA XNA OPA ONA
+ VREFP VREFN VCM PH1 PH1E PH2 PH2E HI HI LO LO LO RSTA DPA DNA DOUTA VDDD 0 vn_sc

* PATH B
XOB VDDA 0 XBN XBP OBP OBN VCM IBIAS PH2 PH1 RSTO vn_ota
XBB XBP XBN OBP OBN TBP TBN DBP DBN IBP1 IBN1 IBP2 IBN2 BDBP BDBN BBBP BBBN
+ CLB CLB CLB LO CLB C5B VREFP VDDD 0 vn_capbank
XSB XBP XBN OBP OBN TBP TBN DBP DBN IBP1 IBN1 IBP2 IBN2 BDBP BDBN BBBP BBBN XPB XNB OPB ONB
+ VREFP VREFN VCM PH2 PH2E PH1 PH1E HI HI LO LO LO RSTB DPB DNB DOUTB VDDD 0 vn_sc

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
save v(OAP) v(OAN) v(OBP) v(OBN) v(VCM)
tran 0.5n 4u 0 5n
* slot and steps as on the .param lines
let slot = 125n
let xin = 0.3
let voth = 0.2

let va = v(OAP) - v(OAN)
let vb = v(OBP) - v(OBN)

* CHARGE OF EACH ACTIVE SLOT
* Output change from 2.5 ns into the active slot, after the reset switch has opened and
* before the top plates close, to 1 ns before the slot ends. A reset that has not finished
* leaves its charge on C_F, where it no longer moves. A's active slots are 8, 10, ... 30
* and B's 9, 11, ... 31
compose stepa values 0 0 0 0 0 0 0 0 0 0 0 0
compose stepb values 0 0 0 0 0 0 0 0 0 0 0 0
let i = 0
while i lt 12
  let t0 = (8 + 2*i)*slot + 2.5n
  let t1 = (9 + 2*i)*slot - 1n
  meas tran a0 find va at=$&t0
  meas tran a1 find va at=$&t1
  let stepa[i] = a1 - a0
  let t0 = t0 + slot
  let t1 = t1 + slot
  meas tran b0 find vb at=$&t0
  meas tran b1 find vb at=$&t1
  let stepb[i] = b1 - b0
  let i = i + 1
end

* OUTPUT COMMON MODE
* Largest distance from VCM at the ends of the measured slots, both OTAs
let cma = (v(OAP) + v(OAN))/2 - v(VCM)
let cmb = (v(OBP) + v(OBN))/2 - v(VCM)
let cm_mv = 0
let i = 0
while i lt 24
  let t1 = (9 + i)*slot - 1n
  meas tran ca find cma at=$&t1
  meas tran cb find cmb at=$&t1
  if abs(ca) gt cm_mv/1e3
    let cm_mv = abs(ca)*1e3
  end
  if abs(cb) gt cm_mv/1e3
    let cm_mv = abs(cb)*1e3
  end
  let i = i + 1
end

* GAIN MISMATCH
* Per code, the input term k = C_in/C_F and the beta term C_beta/C_F of A against B
let worst = 0
let j = 0
while j lt 3
  let kA = (stepa[4*j] - stepa[4*j+1]) / (2*xin)
  let kB = (stepb[4*j] - stepb[4*j+1]) / (2*xin)
  let bA = (stepa[4*j+2] - stepa[4*j+3]) / (2*voth)
  let bB = (stepb[4*j+2] - stepb[4*j+3]) / (2*voth)
  let e_in = (kA/kB - 1) * 100
  let e_beta = (bA/bB - 1) * 100
  if j = 0
    set code = 0
  end
  if j = 1
    set code = 32
  end
  if j = 2
    set code = 55
  end
  echo "k_a_c$code = $&kA"
  echo "beta_a_c$code = $&bA"
  echo "in_mismatch_pct_c$code = $&e_in"
  echo "beta_mismatch_pct_c$code = $&e_beta"
  if abs(e_in) gt worst
    let worst = abs(e_in)
  end
  if abs(e_beta) gt worst
    let worst = abs(e_beta)
  end
  let j = j + 1
end
let gain_mismatch_pct = worst
* Two paths that alternate with gains 1 + e/2 and 1 - e/2 modulate the tone by (e/2)(-1)^n,
* which puts an image at fs/2 - f0 of |e|/2 relative to the tone: 20 log10(|e|/2)
let image_dbc = 20 * log10(worst / 100 / 2)
print gain_mismatch_pct image_dbc cm_mv
.endc
.end
