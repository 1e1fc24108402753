sc_switch: time constants of one path's switches with the bank's capacitors, at their operating levels

* vn_sc alone. Each plate node carries the bank's capacitor for that plate to ground, as if
* its other plate were held, and each switch charges it through one phase from the level the
* other phase left: top plates between VREFP (0.85 V) and X (held at 0.80 V), bottom plates
* about VCM (0.55 V) with steps of 0.1 V, the DAC's plates to a reference. The time constant
* is read between the instants where the residual falls to 20% and to 5% of the step, after
* the gate is fully on. Path A's phases: slot 0 primes the plates, slot 1 (phase 1, active)
* and slot 2 (phase 2, correction) are measured. The beta switches are bootstrapped, so their
* gates ride on the other path's output: slots 3 to 7 take BB on to that output at 0.3, 0.8
* and near 0.55 V, and back to VCM from both ends of the swing.
.param slot=125n
.param u=51f
.param vcm=0.55
.param vx=0.80
.param dv=0.1

* SUPPLIES AND REFERENCES
VDDD vddd_s 0 {vddd}
RDDD vddd_s VDDD 1
VCMS vcm_s 0 {vcm}
RCM vcm_s VCM 50
VRP vrefp_s 0 0.85
RRP vrefp_s VREFP 50
VRN vrefn_s 0 0.25
RRN vrefn_s VREFN 50

* VIRTUAL GROUND AND OTHER PATH
* X is the OTA's virtual ground near the top plates' level; the other path's output and the
* input pins sit 0.1 V off VCM, so every bottom plate steps when its phase closes
VXP xp_s 0 {vx}
VXN xn_s 0 {vx}
RXP xp_s XP 10
RXN xn_s XN 10
* The other path's output moves in the correction slots, while BB is held at VCM: 0.1 V off
* VCM in slot 1, 0.25 V in slots 3 and 5 (both signs), 0.05 V in slot 7
VOTHP othp_s 0 PWL(0 {vcm+dv} 310n {vcm+dv} 311n 0.8 560n 0.8 561n 0.3 810n 0.3 811n {vcm+dv/2})
VOTHN othn_s 0 PWL(0 {vcm-dv} 310n {vcm-dv} 311n 0.3 560n 0.3 561n 0.8 810n 0.8 811n {vcm-dv/2})
ROTHP othp_s OTHP 10
ROTHN othn_s OTHN 10
VINP inp_s 0 {vcm+dv}
VINN inn_s 0 {vcm-dv}
RINP inp_s INP 10
RINN inn_s INN 10
VOUTP outp_s 0 {vcm}
VOUTN outn_s 0 {vcm}
ROUTP outp_s OUTP 50
ROUTN outn_s OUTN 50

* BANK CAPACITORS
* XT: C_in and the whole beta array at code 63 (97u); XD and BD: C_D (8u); BB: the beta
* array at code 55 (89u); BI1 and BI2: C_in (2u and 6u)
CXTP XTP 0 {97*u}
CXTN XTN 0 {97*u}
CXDP XDP 0 {8*u}
CXDN XDN 0 {8*u}
CBDP BDP 0 {8*u}
CBDN BDN 0 {8*u}
CBBP BBP 0 {89*u}
CBBN BBN 0 {89*u}
CB1P BI1P 0 {2*u}
CB1N BI1N 0 {2*u}
CB2P BI2P 0 {6*u}
CB2N BI2N 0 {6*u}
* the comparator's dither inputs
CDP DP 0 5f
CDN DN 0 5f

* PHASES
* As in ota_step: early edges for the top plates, 0.2 ns edges, through 50 Ohm
VP1E p1e_s 0 PULSE(0 {vddd} {slot+3n} 0.2n 0.2n {slot-2.95n} {2*slot} 4)
VP1 p1_s 0 PULSE(0 {vddd} {slot+4.5n} 0.2n 0.2n {slot-3.2n} {2*slot} 4)
VP2E p2e_s 0 PULSE(0 {vddd} 3n 0.2n 0.2n {slot-2.95n} {2*slot} 4)
VP2 p2_s 0 PULSE(0 {vddd} 4.5n 0.2n 0.2n {slot-3.2n} {2*slot} 4)
RP1E p1e_s PHAE 50
RP1 p1_s PHA 50
RP2E p2e_s PHCE 50
RP2 p2_s PHC 50

* STATIC SELECTS
* POL = 1 (straight chopper), YS = 1 (BDP to VREFP, BDN to VREFN), TEST, CHOP, DITH and RST low
VHI hi_s 0 {vddd}
RPOL hi_s POL 1k
RYS hi_s YS 1k
RTEST TEST 0 1k
RCHOP CHOP 0 1k
RDITH DITH 0 1k
RRST RST 0 1k

XSC XP XN OUTP OUTN XTP XTN XDP XDN BI1P BI1N BI2P BI2N BDP BDN BBP BBN INP INN OTHP OTHN
+ VREFP VREFN VCM PHA PHAE PHC PHCE POL YS DITH TEST CHOP RST DP DN DOUT VDDD 0 vn_sc

.control
set num_threads=1
save v(XTP) v(XTN) v(XDP) v(XDN) v(BBP) v(BBN) v(BI1P) v(BI1N) v(BI2P) v(BI2N) v(BDP) v(BDN)
tran 0.02n 1000n 0 0.02n

* Each time constant: residual from 20% to 5% of the step, between the level held just
* before the phase rises (at 124 or 249 ns) and the level at the phase's end (at 244 or
* 369 ns). A measure that fails voids the run.
let ln4 = ln(4)

* SLOT 1: PHASE 1
* XT to X (XpTX), XD to VREFP (XpDV), BB to the other path (XbBO), BI1 and BI2 to VCM
* (XtI1V, BI2 through the join XtJ), BD to VCM (XtDV2)
* SLOT 2: PHASE 2
* XT to VREFP (XpTV), XD to X (XpDX), BB to VCM (XbBV), BI1 and BI2 sample the input
* (XtM, XtS, XtC; BI2 through XtJ), BD to the reference (XMDC and XMDP or XMDN)
foreach node xtp xtn xdp xdn bbp bbn bi1p bi1n bi2p bi2n bdp bdn
  meas tran v0a find v($node) at=124n
  meas tran v1a find v($node) at=244n
  meas tran v1b find v($node) at=369n
  let l20a = v1a + 0.2 * (v0a - v1a)
  let l05a = v1a + 0.05 * (v0a - v1a)
  let l20b = v1b + 0.2 * (v1a - v1b)
  let l05b = v1b + 0.05 * (v1a - v1b)
  meas tran t20a when v($node)=$&l20a cross=1 td=125n
  meas tran t05a when v($node)=$&l05a cross=1 td=125n
  meas tran t20b when v($node)=$&l20b cross=1 td=250n
  meas tran t05b when v($node)=$&l05b cross=1 td=250n
  let tau_{$node}_1 = (t05a - t20a) / ln4 * 1e9
  let tau_{$node}_2 = (t05b - t20b) / ln4 * 1e9
  let step_{$node}_1 = (v1a - v0a) * 1e3
  let step_{$node}_2 = (v1b - v1a) * 1e3
  print tau_{$node}_1 tau_{$node}_2 step_{$node}_1 step_{$node}_2
end

* BETA SWITCHES ALONG THE SWING
* Slot k from k slots to k + 1 slots: BB to the other path in slots 3, 5 and 7, back to
* VCM in slots 4 and 6
foreach node bbp bbn
  foreach k 3 4 5 6 7
    let ta = $k * 125n - 1n
    let tb = ($k + 1) * 125n - 6n
    let td = $k * 125n
    meas tran v0 find v($node) at=$&ta
    meas tran v1 find v($node) at=$&tb
    let l20 = v1 + 0.2 * (v0 - v1)
    let l05 = v1 + 0.05 * (v0 - v1)
    meas tran t20 when v($node)=$&l20 cross=1 td=$&td
    meas tran t05 when v($node)=$&l05 cross=1 td=$&td
    let tau_{$node}_{$k} = (t05 - t20) / ln4 * 1e9
    let level_{$node}_{$k} = v1 * 1e3
    print tau_{$node}_{$k} level_{$node}_{$k}
  end
end

* IN THE OTA'S SETTLING
* The switches between a plate and the OTA or the other path's OTA in the slot where that
* OTA settles: XT to X and BB to the other path (active slot), XD to X and BD to the
* reference (correction slot), and BI to VCM (active slot)
let top_ns = max(max(tau_xtp_1, tau_xtn_1), max(tau_xdp_2, tau_xdn_2))
let beta_ns = max(max(tau_bbp_1, tau_bbn_1), max(tau_bbp_3, tau_bbn_3))
let beta_ns = max(beta_ns, max(max(tau_bbp_5, tau_bbn_5), max(tau_bbp_7, tau_bbn_7)))
let bottom_ns = max(beta_ns, max(tau_bdp_2, tau_bdn_2))
let bottom_ns = max(bottom_ns, max(max(tau_bi1p_1, tau_bi1n_1), max(tau_bi2p_1, tau_bi2n_1)))
let tau_ns = max(top_ns, bottom_ns)
* RESETS AND SAMPLING
* in the other slot, each with a whole slot to settle in
let reset_ns = max(max(tau_xtp_2, tau_xtn_2), max(tau_xdp_1, tau_xdn_1))
let reset_ns = max(reset_ns, max(max(tau_bbp_2, tau_bbn_2), max(tau_bdp_1, tau_bdn_1)))
let beta_reset_ns = max(max(tau_bbp_4, tau_bbn_4), max(tau_bbp_6, tau_bbn_6))
let reset_ns = max(reset_ns, beta_reset_ns)
let sample_ns = max(max(tau_bi1p_2, tau_bi1n_2), max(tau_bi2p_2, tau_bi2n_2))
* on-resistance of the worst of each kind, from its time constant and the bank's capacitor
let r_top_xt_ohm = max(tau_xtp_1, tau_xtn_1) * 1e-9 / (97 * 51f)
let r_top_xd_ohm = max(tau_xdp_2, tau_xdn_2) * 1e-9 / (8 * 51f)
let r_beta_ohm = beta_ns * 1e-9 / (89 * 51f)
let r_beta_reset_ohm = max(beta_reset_ns, max(tau_bbp_2, tau_bbn_2)) * 1e-9 / (89 * 51f)
print top_ns bottom_ns tau_ns beta_ns reset_ns beta_reset_ns sample_ns
print r_top_xt_ohm r_top_xd_ohm r_beta_ohm r_beta_reset_ohm
.endc
.end
