.include vn_path.spice

* TOP
* Path A takes B's output straight (-beta), path B takes A's output crossed (+beta)
.subckt vouch_notch VDDA VDDD VSS INP INN VREFP VREFN VCM IBIAS CLK RSTN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TEST CHOP DITHA DITHB DOUTA DOUTB
Xpg VDDD VSS CLK RSTN PH1 PH1E PH2 PH2E CKA CKB POLA POLB RST vn_phasegen
XA VDDA VDDD VSS INP INN OUTPB OUTNB OUTPA OUTNA VREFP VREFN VCM IBIAS
+ PH1 PH1E PH2 PH2E CKA POLA DITHA TEST CHOP RST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DOUTA vn_path
XB VDDA VDDD VSS INP INN OUTNA OUTPA OUTPB OUTNB VREFP VREFN VCM IBIAS
+ PH2 PH2E PH1 PH1E CKB POLB DITHB TEST CHOP RST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DOUTB vn_path

* REFERENCE DECOUPLING
* 2.7 pF on each reference: the DAC's 0.4 pF kick recovers through the 50 ohm source within a nanosecond
XdRP1 VREFP VSS cap_cmim w=30u l=30u
XdRP2 VREFP VSS cap_cmim w=30u l=30u
XdRN1 VREFN VSS cap_cmim w=30u l=30u
XdRN2 VREFN VSS cap_cmim w=30u l=30u
XdCM1 VCM VSS cap_cmim w=30u l=30u
XdCM2 VCM VSS cap_cmim w=30u l=30u

* PHASE WIRES, ESTIMATES
XwP1 PH1 VSS cparasitic c=30f
XwP1E PH1E VSS cparasitic c=30f
XwP2 PH2 VSS cparasitic c=30f
XwP2E PH2E VSS cparasitic c=30f
XwOPA OUTPA VSS cparasitic c=20f
XwONA OUTNA VSS cparasitic c=20f
XwOPB OUTPB VSS cparasitic c=20f
XwONB OUTNB VSS cparasitic c=20f
.ends vouch_notch
