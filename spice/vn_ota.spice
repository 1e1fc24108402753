* Main widths from sizing/size_ota.py (gm/ID tables at ss_hot); mirrors scale the 5 uA IBIAS share

.subckt vn_ota VDDA VSS INP INN OUTP OUTN VCM IBIAS PHA PHC RST
Xcore VDDA VSS INP INN OUTP OUTN IBIAS CMFB VBREF vn_ota_core
Xcmfb VDDA VSS OUTP OUTN VCM PHA PHC RST CMFB VBREF vn_ota_cmfb
.ends

.subckt vn_ota_core VDDA VSS INP INN OUTP OUTN IBIAS CMFB VBREF

* INPUT PAIR AND TAIL
XM1 FOLDN INP TAIL VSS sg13_lv_nmos w=98u l=0.5u ng=10 ad=18.6p as=21.6p pd=102u ps=122u  $ size_ota.py: gm 1.3 mS at ss_hot, gm/ID 20
XM2 FOLDP INN TAIL VSS sg13_lv_nmos w=98u l=0.5u ng=10 ad=18.6p as=21.6p pd=102u ps=122u
XM0 TAIL IBG VSS VSS sg13_lv_nmos w=77u l=1u ng=8 ad=14.6p as=17.5p pd=79.8u ps=99.8u  $ 130 uA at the 0.85 V input common mode; trimmed in simulation, the diode sits at a higher VDS; 77 um, as XRB raises the pin and its 1 MOhm source keeps less of IBIAS

* FOLDED CASCODE
XM3 FOLDP PB VDDA VDDA sg13_lv_pmos w=118.8u l=0.5u ng=12 ad=22.6p as=25.5p pd=123u ps=144u  $ size_ota.py: 95 uA at 0.2 V VSD
XM4 FOLDN PB VDDA VDDA sg13_lv_pmos w=118.8u l=0.5u ng=12 ad=22.6p as=25.5p pd=123u ps=144u
XM5 OUTP GPP FOLDP VDDA sg13_lv_pmos w=36u l=0.25u ng=4 ad=6.84p as=9.54p pd=37.5u ps=56.1u  $ 30 uA; narrower than size_ota.py to keep the boost output fast
XM6 OUTN GPN FOLDN VDDA sg13_lv_pmos w=36u l=0.25u ng=4 ad=6.84p as=9.54p pd=37.5u ps=56.1u
XM7 OUTP GNP SNKP VSS sg13_lv_nmos w=20u l=0.25u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u  $ 30 uA, gm/ID 18, low VGS leaves the boost amplifier headroom
XM8 OUTN GNN SNKN VSS sg13_lv_nmos w=20u l=0.25u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u
XM9 SNKP CMFB VSS VSS sg13_lv_nmos w=15u l=0.7u ng=2 ad=2.85p as=5.1p pd=15.8u ps=31.4u  $ 30 uA; twice the gate area of size_ota.py, as its mismatch reaches the input
XM10 SNKN CMFB VSS VSS sg13_lv_nmos w=15u l=0.7u ng=2 ad=2.85p as=5.1p pd=15.8u ps=31.4u

* BOOST OF THE NMOS CASCODES
* PMOS inputs hold SNK at VREFN
XA1 AN1 VREFN SRCN1 VDDA sg13_lv_pmos w=5.2u l=1u ng=1 ad=1.77p as=1.77p pd=11.1u ps=11.1u  $ 4 uA; strong inversion, so the VSD is left at the output
XA2 GNP SNKP SRCN1 VDDA sg13_lv_pmos w=5.2u l=1u ng=1 ad=1.77p as=1.77p pd=11.1u ps=11.1u
XA3 AN1 AN1 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ size_ota.py: mirror load, long for gain
XA4 GNP AN1 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XA5 SRCN1 PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u  $ 8 uA tail
XA6 AN2 VREFN SRCN2 VDDA sg13_lv_pmos w=5.2u l=1u ng=1 ad=1.77p as=1.77p pd=11.1u ps=11.1u
XA7 GNN SNKN SRCN2 VDDA sg13_lv_pmos w=5.2u l=1u ng=1 ad=1.77p as=1.77p pd=11.1u ps=11.1u
XA8 AN2 AN2 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XA9 GNN AN2 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XA10 SRCN2 PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u

* BOOST OF THE PMOS CASCODES
* The fold node sits near VDDA, so a 0.25 V resistor shift brings it to NMOS inputs
XR1 FOLDP SHP VSS rhigh w=1u l=23u  $ 42 kOhm, 0.25 V at 6 uA; a larger R leaves a slow doublet; wide, as its mismatch shifts the fold node
XR2 FOLDN SHN VSS rhigh w=1u l=23u
XC1 FOLDP SHP cap_cmim w=5.77u l=5.77u  $ bypass of the shift
XC2 FOLDN SHN cap_cmim w=5.77u l=5.77u
XS1 SHP IBG VSS VSS sg13_lv_nmos w=6.1u l=2u ng=1 ad=2.07p as=2.07p pd=12.9u ps=12.9u  $ 6 uA; long, as its mismatch shifts the fold node
XS2 SHN IBG VSS VSS sg13_lv_nmos w=6.1u l=2u ng=1 ad=2.07p as=2.07p pd=12.9u ps=12.9u
XB1 AP1 VREFPS SRCP1 VSS sg13_lv_nmos w=3.2u l=2u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u  $ 4 uA; four times the area of size_ota.py, as its offset shifts the fold node
XB2 GPP SHP SRCP1 VSS sg13_lv_nmos w=3.2u l=2u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
XB3 AP1 AP1 VDDA VDDA sg13_lv_pmos w=6.6u l=1u ng=1 ad=2.24p as=2.24p pd=13.9u ps=13.9u  $ size_ota.py: mirror load, long for gain
XB4 GPP AP1 VDDA VDDA sg13_lv_pmos w=6.6u l=1u ng=1 ad=2.24p as=2.24p pd=13.9u ps=13.9u
XB5 SRCP1 IBG VSS VSS sg13_lv_nmos w=6.72u l=1u ng=1 ad=2.28p as=2.28p pd=14.1u ps=14.1u  $ 8 uA tail
XB6 AP2 VREFPS SRCP2 VSS sg13_lv_nmos w=3.2u l=2u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
XB7 GPN SHN SRCP2 VSS sg13_lv_nmos w=3.2u l=2u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
XB8 AP2 AP2 VDDA VDDA sg13_lv_pmos w=6.6u l=1u ng=1 ad=2.24p as=2.24p pd=13.9u ps=13.9u
XB9 GPN AP2 VDDA VDDA sg13_lv_pmos w=6.6u l=1u ng=1 ad=2.24p as=2.24p pd=13.9u ps=13.9u
XB10 SRCP2 IBG VSS VSS sg13_lv_nmos w=6.72u l=1u ng=1 ad=2.28p as=2.28p pd=14.1u ps=14.1u

* BIAS
* The pin takes the 5 uA share of IBIAS through XRB, so the pin stands about 0.18 V above the
* diode's gate IBG: that level is the gate of the reference cascodes XN1C and XN2C, which hold
* XN1 and XN2 near 0.2 V VDS whatever VDDA is (their drains PB and PBC follow VDDA, and an
* uncascoded L = 1 um mirror gave 9% more current from 1.08 V to 1.32 V). The cascodes' gate is
* the pin itself, so PB's branch conducts once IBIAS flows, whatever the other branches do; a
* gate from NBC would wait for PB, which leaves a state with every branch off
XRB IBIAS IBG VSS rhigh w=0.5u l=12u  $ 35 kOhm: XN1 and XN2 at 0.17 to 0.27 V VDS over the corners and crossings, above their saturation voltage at 5 uA
XN0 IBG IBG VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 ad=1.43p as=1.43p pd=9.08u ps=9.08u  $ size_ota.py: takes the 5 uA share of IBIAS
* Top PMOS gate from a replica whose VSD is the folding devices' own: XP2 and XP3 carry equal
* currents, so R1 sits at VREFP, and the boost holds the fold nodes at VREFPS plus the level
* shift, which XR5 and XN3 copy, so also at VREFP. The folding devices' VSD is then the rppd
* drop of XR4 alone: a rhigh drop moved 2.3 times over the corners (TC1 -2300 ppm/K, 25%
* process), an rppd drop moves about 10% (+170 ppm/K)
XP1 R1 PB VDDA VDDA sg13_lv_pmos w=6.25u l=0.5u ng=1 ad=2.13p as=2.13p pd=13.2u ps=13.2u  $ top / 19
XP2 PB PBC R1 VDDA sg13_lv_pmos w=9.1u l=0.25u ng=1 ad=3.09p as=3.09p pd=18.9u ps=18.9u  $ PMOS cascode / 6
XN1 PBD IBG VSS VSS sg13_lv_nmos w=4.5u l=1u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u  $ 4.7 uA at tt (4.2 to 4.9 over the corners and crossings); more fold current lowers the gain at ss_hot and moves the code-55 notch (model)
XN1C PB IBIAS PBD VSS sg13_lv_nmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u  $ wide, so its VGS leaves XN1 its VDS
XR4 VDDA VREFP VSS rppd w=0.5u l=27u  $ 13.8 kOhm at 11 uA (XP3 and XN3): the folding devices at 0.13 to 0.17 V VSD over the corners and crossings; less leaves them near triode, with more noise (model), more costs the swing at ss_cold (ota_gain)
XP3 PBC PBC VREFP VDDA sg13_lv_pmos w=9.1u l=0.25u ng=1 ad=3.09p as=3.09p pd=18.9u ps=18.9u
XN2 PBCD IBG VSS VSS sg13_lv_nmos w=4.5u l=1u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u  $ as XN1, so that R1 sits at VREFP
XN2C PBC IBIAS PBCD VSS sg13_lv_nmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
* boost reference: a copy of the level shift below VREFP
XR5 VREFP VREFPS VSS rhigh w=1u l=23u  $ as XR1
XN3 VREFPS IBG VSS VSS sg13_lv_nmos w=6.1u l=2u ng=1 ad=2.07p as=2.07p pd=12.9u ps=12.9u  $ as XS1, at the same drain level
XP4 NBC PB VDDA VDDA sg13_lv_pmos w=6.25u l=0.5u ng=1 ad=2.13p as=2.13p pd=13.2u ps=13.2u
XN4 NBC NBC VREFN VSS sg13_lv_nmos w=7.3u l=0.4u ng=1 ad=2.48p as=2.48p pd=15.3u ps=15.3u  $ NMOS cascode / 6
* the sinks' headroom, in rppd for the same reason as XR4; two halves in series
XR6A VREFN VREFNM VSS rppd w=0.5u l=24u  $ 24.7 kOhm with XR6B: VREFN 0.11 to 0.15 V over the corners and crossings
XR6B VREFNM VSS VSS rppd w=0.5u l=24u
* SINK GATE FOR THE CMFB REFERENCE
* A replica of one half at 1/19: the top, its share of the input pair and tail, the level
* shift and the sink. The replica pair takes INP and INN, so its tail sits at TAIL's level
* and follows the input common mode, which moves the tail current by about 15 %
XP5 R2 PB VDDA VDDA sg13_lv_pmos w=6.25u l=0.5u ng=1 ad=2.13p as=2.13p pd=13.2u ps=13.2u  $ top / 19
XP6 VBREF PBC R2 VDDA sg13_lv_pmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ holds XP5 near the top's VSD; it carries the sink share, about a third of XP3's current, and its width sets the bench's common-mode servo current within 6.4 uA of zero over the corners and crossings (ota_dc)
XN7 R2 INP RT VSS sg13_lv_nmos w=2.58u l=0.5u ng=1 ad=0.877p as=0.877p pd=5.84u ps=5.84u  $ input device / 38
XN8 R2 INN RT VSS sg13_lv_nmos w=2.58u l=0.5u ng=1 ad=0.877p as=0.877p pd=5.84u ps=5.84u
XN9 RT IBG VSS VSS sg13_lv_nmos w=3.04u l=1u ng=1 ad=1.03p as=1.03p pd=6.76u ps=6.76u  $ tail / 38 by simulation: narrow fingers carry less per width
XN10 R2 IBG VSS VSS sg13_lv_nmos w=0.69u l=4u ng=1 ad=0.235p as=0.235p pd=2.06u ps=2.06u  $ level shift / 19 by simulation
XN5 VBREF NBC N1 VSS sg13_lv_nmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ NMOS cascode at the bias density
XN6 N1 VBREF VSS VSS sg13_lv_nmos w=2.45u l=3u ng=1 ad=0.833p as=0.833p pd=5.58u ps=5.58u  $ sink / 19 by simulation; long, so its VGS follows the sinks over temperature
.ends

.subckt vn_ota_cmfb VDDA VSS OUTP OUTN VCM PHA PHC RST CMFB VBREF

* COMMON-MODE HOLD
* The phases stand still in reset, so the SC loop cannot act, and CMFB holds charge only
* (the operating point leaves it near 0 V, the outputs at the rail). In reset the sink gate
* takes the replica's level, which puts the outputs within about 50 mV of VCM before release
XH1 CMFB RST VBREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 0.3 V level, NMOS alone; 300 fF in a few ns

* PHASE COMPLEMENTS
XI1 PHAB PHA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI2 PHAB PHA VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI3 PHCB PHC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI4 PHCB PHC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SENSE CAPACITORS
XCS1 OUTP CMFB cap_cmim w=5.77u l=5.77u  $ 51 fF, a direct path past the refresh switches
XCS2 OUTN CMFB cap_cmim w=5.77u l=5.77u

* REFRESH CAPACITORS
* Two sets swap every phase, so the output sees the same load in both slots. The bottom
* plates sit near 0.35 V (CMFB, VBREF), where one NMOS switches; the tops need a gate
XCR1 T1P B1P cap_cmim w=10u l=10u  $ 152 fF, three times the sense cap
XCR2 T1N B1N cap_cmim w=10u l=10u
XCR3 T2P B2P cap_cmim w=10u l=10u
XCR4 T2N B2N cap_cmim w=10u l=10u
XG1 OUTP T1P PHA PHAB VDDA VSS vn_ota_tg
XG2 OUTN T1N PHA PHAB VDDA VSS vn_ota_tg
XG3 CMFB B1P PHA VSS vn_ota_nsw
XG4 CMFB B1N PHA VSS vn_ota_nsw
XG5 VCM T1P PHC PHCB VDDA VSS vn_ota_tg
XG6 VCM T1N PHC PHCB VDDA VSS vn_ota_tg
XG7 VBREF B1P PHC VSS vn_ota_nsw
XG8 VBREF B1N PHC VSS vn_ota_nsw
XG9 OUTP T2P PHC PHCB VDDA VSS vn_ota_tg
XG10 OUTN T2N PHC PHCB VDDA VSS vn_ota_tg
XG11 CMFB B2P PHC VSS vn_ota_nsw
XG12 CMFB B2N PHC VSS vn_ota_nsw
XG13 VCM T2P PHA PHAB VDDA VSS vn_ota_tg
XG14 VCM T2N PHA PHAB VDDA VSS vn_ota_tg
XG15 VBREF B2P PHA VSS vn_ota_nsw
XG16 VBREF B2N PHA VSS vn_ota_nsw
.ends

.subckt vn_ota_nsw A B ON VSS
XMN A ON B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.35 V level, 0.25 V overdrive at ss_cold
.ends

.subckt vn_ota_tg A B ON OFF VDDA VSS
XMN A ON B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 150 fF refresh in a few ns
XMP A OFF B VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends
