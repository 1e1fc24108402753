ota_ac: differential and common-mode loop gains of path A's OTA by Tian's method, both slots, codes 0 and 55
.param vdd=1.2 vddd=1.2
* active = 1: A active (phase 1 high), active = 0: A correcting (phase 2 high)
.param active=1 code=0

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

* INPUT AT ITS COMMON MODE
VIP inp_s 0 0.55
VIN inn_s 0 0.55
RIP inp_s INP 1k
RIN inn_s INN 1k
CIP INP 0 2p
CIN INN 0 2p

* STATIC PHASES AND CODE
VP1E PH1E 0 {vddd*active}
VP1 PH1 0 {vddd*active}
VP2E PH2E 0 {vddd*(1-active)}
VP2 PH2 0 {vddd*(1-active)}
VHI HI 0 {vddd}
VLO LO 0 0
VC0 C0 0 {vddd*(floor(code) - 2*floor(code/2))}
VC1 C1 0 {vddd*(floor(code/2) - 2*floor(code/4))}
VC2 C2 0 {vddd*(floor(code/4) - 2*floor(code/8))}
VC3 C3 0 {vddd*(floor(code/8) - 2*floor(code/16))}
VC4 C4 0 {vddd*(floor(code/16) - 2*floor(code/32))}
VC5 C5 0 {vddd*(floor(code/32) - 2*floor(code/64))}

* PATH A
* Its OTA is drawn as the two halves of vn_ota, so that the CMFB senses the outputs
* behind the probes and the probes break the differential and the common-mode loop alike
XCA VDDA 0 XAN XAP OXP OXN IBIAS CMA VBA vn_ota_core
XFA VDDA 0 OAP OAN VCM PH1 PH2 0 CMA VBA vn_ota_cmfb
VPP OXP OAP dc 0 ac 0
VPN OXN OAN dc 0 ac 0
IPP 0 OXP dc 0 ac 0
IPN 0 OXN dc 0 ac 0
XBA XAP XAN OAP OAN TAP TAN DAP DAN IAP1 IAN1 IAP2 IAN2 BDAP BDAN BBAP BBAN
+ C0 C1 C2 C3 C4 C5 VREFP VDDD 0 vn_capbank
XSA XAP XAN OAP OAN TAP TAN DAP DAN IAP1 IAN1 IAP2 IAN2 BDAP BDAN BBAP BBAN INP INN OBP OBN
+ VREFP VREFN VCM PH1 PH1E PH2 PH2E HI HI LO LO LO LO DPA DNA DOUTA VDDD 0 vn_sc

* PATH B, LIVE
XOB VDDA 0 XBN XBP OBP OBN VCM IBIAS PH2 PH1 0 vn_ota
XBB XBP XBN OBP OBN TBP TBN DBP DBN IBP1 IBN1 IBP2 IBN2 BDBP BDBN BBBP BBBN
+ C0 C1 C2 C3 C4 C5 VREFP VDDD 0 vn_capbank
XSB XBP XBN OBP OBN TBP TBN DBP DBN IBP1 IBN1 IBP2 IBN2 BDBP BDBN BBBP BBBN INP INN OAN OAP
+ VREFP VREFN VCM PH2 PH2E PH1 PH1E HI LO LO LO LO LO DPB DNB DOUTB VDDD 0 vn_sc

* COMPARATOR INPUTS AND WIRES
XwAP OAP 0 cparasitic c=25f
XwAN OAN 0 cparasitic c=25f
XwBP OBP 0 cparasitic c=25f
XwBN OBN 0 cparasitic c=25f
XwXAP XAP 0 cparasitic c=10f
XwXAN XAN 0 cparasitic c=10f
XwXBP XBP 0 cparasitic c=10f
XwXBN XBN 0 cparasitic c=10f

* OPERATING POINT
* The X nodes and the CMFB nodes hold only charge. 1 GOhm paths give them the DC that the
* clocked circuit settles to (X at its output's level plus VREFP - VCM, since the top-plate
* resets put X's common mode at VREFP; the CMFB node at VBREF plus the output common-mode
* error, as the refresh capacitors leave it) and vanish above 1 kHz
EXAP exap 0 vol='v(OAP) + v(VREFP) - v(VCM)'
EXAN exan 0 vol='v(OAN) + v(VREFP) - v(VCM)'
EXBP exbp 0 vol='v(OBP) + v(VREFP) - v(VCM)'
EXBN exbn 0 vol='v(OBN) + v(VREFP) - v(VCM)'
RDAP exap XAP 1G
RDAN exan XAN 1G
RDBP exbp XBP 1G
RDBN exbn XBN 1G
ECA ecma 0 vol='v(VBA) + 0.5*(v(OAP)+v(OAN)) - v(VCM)'
RECA ecma CMA 1G
ECB ecmb 0 vol='v(xob.vbref) + 0.5*(v(OBP)+v(OBN)) - v(VCM)'
RECB ecmb xob.cmfb 1G
.nodeset v(XAP)=0.85 v(XAN)=0.85 v(XBP)=0.85 v(XBN)=0.85 v(OAP)=0.55 v(OAN)=0.55
.nodeset v(OXP)=0.55 v(OXN)=0.55 v(OBP)=0.55 v(OBN)=0.55 v(CMA)=0.37 v(xob.cmfb)=0.37

.control
set num_threads=1
set pm_worst = 180
set cm_worst = 180
let failures = 0
foreach case 1 2 3 4
  if $case = 1
    alterparam active=1
    alterparam code=0
    set name = active_c0
  end
  if $case = 2
    alterparam code=55
    set name = active_c55
  end
  if $case = 3
    alterparam active=0
    alterparam code=0
    set name = correcting_c0
  end
  if $case = 4
    alterparam code=55
    set name = correcting_c55
  end
  reset

* differential: voltage, then current injection; common mode likewise
  alter vpp ac = 1
  alter vpn ac = -1
  ac dec 20 10k 3g
  alter vpp ac = 0
  alter vpn ac = 0
  alter ipp ac = 1
  alter ipn ac = -1
  ac dec 20 10k 3g
  alter ipp ac = 0
  alter ipn ac = 0
  alter vpp ac = 1
  alter vpn ac = 1
  ac dec 20 10k 3g
  alter vpp ac = 0
  alter vpn ac = 0
  alter ipp ac = 1
  alter ipn ac = 1
  ac dec 20 10k 3g
  alter ipp ac = 0
  alter ipn ac = 0

  let n = 4*$case - 3
  set p1 = ac$&n
  let n = n + 1
  set p2 = ac$&n
  let n = n + 1
  set p3 = ac$&n
  let n = n + 1
  set p4 = ac$&n
  let v1 = ({$p1}.v(OXP) - {$p1}.v(OXN))/2
  let i1 = ({$p1}.i(VPP) - {$p1}.i(VPN))/2
  let v2 = ({$p2}.v(OXP) - {$p2}.v(OXN))/2
  let i2 = ({$p2}.i(VPP) - {$p2}.i(VPN))/2
  let tdm = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let v1 = ({$p3}.v(OXP) + {$p3}.v(OXN))/2
  let i1 = ({$p3}.i(VPP) + {$p3}.i(VPN))/2
  let v2 = ({$p4}.v(OXP) + {$p4}.v(OXN))/2
  let i2 = ({$p4}.i(VPP) + {$p4}.i(VPN))/2
  let tcm = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))

* MEASURES OF THIS CASE
* A failed meas keeps the value of the case before, so every measure starts from a
* mark that no real result can take, and a mark still there is a failed case
  let dm_db = db(tdm)
  let dm_ph = 180/pi*cph(tdm)
  let cm_db = db(tcm)
  let cm_ph = 180/pi*cph(tcm)
  let f_dm = -1e30
  let ph_dm = -1e30
  let f_cm = -1e30
  let ph_cm = -1e30
  let gain_dm = -1e30
  meas ac f_dm when dm_db=0 fall=1
  if f_dm gt 0
    meas ac ph_dm find dm_ph at=$&f_dm
  end
  meas ac f_cm when cm_db=0 fall=1
  if f_cm gt 0
    meas ac ph_cm find cm_ph at=$&f_cm
  end
  meas ac gain_dm find dm_db at=10k
  let ok = (f_dm gt 0) * (ph_dm gt -1e29) * (f_cm gt 0) * (ph_cm gt -1e29) * (gain_dm gt -1e29)
  if ok
    let pm = 180 + ph_dm
    let cm = 180 + ph_cm
    let ugf = f_dm/1e6
    let ugf_cm = f_cm/1e6
    echo "pm_deg_$name = $&pm"
    echo "ugf_mhz_$name = $&ugf"
    echo "cmfb_pm_deg_$name = $&cm"
    echo "cmfb_ugf_mhz_$name = $&ugf_cm"
    echo "loop_gain_db_$name = $&gain_dm"
    if pm lt $pm_worst
      set pm_worst = $&pm
    end
    if cm lt $cm_worst
      set cm_worst = $&cm
    end
  else
    echo "pm_deg_$name = failed"
    echo "ugf_mhz_$name = failed"
    echo "cmfb_pm_deg_$name = failed"
    echo "cmfb_ugf_mhz_$name = failed"
    echo "loop_gain_db_$name = failed"
    echo "Error: case $name has no 0 dB crossing or no gain at 10 kHz"
    let failures = failures + 1
  end
end

* WORST OVER THE CASES
* A failed case has voided the run with ngspice's error mark; neither row gets a number
if failures = 0
  echo "pm_deg = $pm_worst"
  echo "cmfb_pm_deg = $cm_worst"
else
  echo "pm_deg = failed"
  echo "cmfb_pm_deg = failed"
end
.endc
.end
