ota_dc: input offset and supply current of one OTA, phases static, outputs servoed to 0.55 V

* The OTA works alone, with the 5 uA share of IBIAS that it takes in the modulator. With the
* phases static the SC common-mode loop has no DC path, so RST holds the CMFB node at its reset
* level VBREF and a bench servo injects the small common-mode current that this leaves.
* A second servo drives the differential input until the differential output is zero.
.param vicm=0.85
.param vocm=0.55

* SUPPLIES AND REFERENCES
VDDA vdda_s 0 {vdd}
RDDA vdda_s VDDA 1
RSS VSS 0 1
VCMS vcm_s 0 {vocm}
RCM vcm_s VCM 50
IBS 0 IBIAS 5u
RBS IBIAS 0 1meg

* STATIC PHASES
* PHA closed, PHC open; RST closes the common-mode hold
VPA pha_s 0 {vddd}
RPA pha_s PHA 50
VPC phc_s 0 0
RPC phc_s PHC 50
VRS rst_s 0 {vddd}
RRS rst_s RST 50

* DIFFERENTIAL SERVO
* The servo output VS is the differential input: INP - INN = VS, about the 0.85 V common mode.
* Gain 1000, bounded to +-0.25 V so that no operating point lies at absurd voltages; INP
* drives OUTP in the non-inverting sense, so VS falls as OUTP - OUTN rises
BDS vs_raw 0 V = 0.25*tanh(4e3*(v(OUTN) - v(OUTP)))
RDS vs_raw VS 1meg
CDS VS 0 1n
EIP inp_s 0 VS 0 0.5
VIC inp_c inp_s {vicm}
EIN inn_s 0 VS 0 -0.5
VNC inn_c inn_s {vicm}
RIP inp_c INP 1k
RIN inn_c INN 1k
CIP INP 0 2p
CIN INN 0 2p

* COMMON-MODE SERVO
* Through 10 kOhm on each output, bounded to +-100 uA; its current is the mismatch between
* the sinks at VBREF and the folded branches
BCS cs_raw 0 V = {vocm} + tanh(1e3*({vocm} - v(OCM)))
ROP OUTP OCM 10meg
RON OUTN OCM 10meg
RCSP cs_raw cs_p 10k
RCSN cs_raw cs_n 10k
VMP cs_p OUTP 0
VMN cs_n OUTN 0

* OTA
X1 VDDA VSS INP INN OUTP OUTN VCM IBIAS PHA PHC RST vn_ota

.control
set num_threads=1
op
let offset_mv = (v(INP) - v(INN)) * 1e3
* its size, which the offset row judges
let offset_mag_mv = abs(offset_mv)
let idd_ua = -i(VDDA) * 1e6
let outp_v = v(OUTP)
let outn_v = v(OUTN)
let out_diff_uv = (v(OUTP) - v(OUTN)) * 1e6
let cm_servo_ua = (i(VMP) + i(VMN)) * 1e6
print offset_mv offset_mag_mv idd_ua outp_v outn_v out_diff_uv cm_servo_ua
.endc
.end
