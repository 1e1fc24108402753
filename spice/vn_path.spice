* ONE PATH
* The bank's X_p carries C_F to OUTP, so it goes to the OTA's inverting input INN
.subckt vn_path VDDA VDDD VSS INP INN OTHP OTHN OUTP OUTN VREFP VREFN VCM IBIAS
+ PHA PHAE PHC PHCE CK POL DITH TEST CHOP RST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DOUT
Xota VDDA VSS XN XP OUTP OUTN VCM IBIAS PHA PHC RST vn_ota
Xcomp VDDD VSS OUTP OUTN DP DN CK YS YSB vn_comp
Xbank XP XN OUTP OUTN XTP XTN XDP XDN BI1P BI1N BI2P BI2N BDP BDN BBP BBN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VREFP VDDD VSS vn_capbank
Xsw XP XN OUTP OUTN XTP XTN XDP XDN BI1P BI1N BI2P BI2N BDP BDN BBP BBN INP INN OTHP OTHN
+ VREFP VREFN VCM PHA PHAE PHC PHCE POL YS DITH TEST CHOP RST DP DN DOUT VDDD VSS vn_sc

* WIRES BETWEEN LEAVES, ESTIMATES
XwXP XP VSS cparasitic c=10f
XwXN XN VSS cparasitic c=10f
XwOP OUTP VSS cparasitic c=20f
XwON OUTN VSS cparasitic c=20f
XwTP XTP VSS cparasitic c=15f
XwTN XTN VSS cparasitic c=15f
XwBP BBP VSS cparasitic c=15f
XwBN BBN VSS cparasitic c=15f
XwYS YS VSS cparasitic c=5f
XwCXP XP OUTP cparasitic c=0.2f          $ X and OUT run side by side into the OTA
XwCXN XN OUTN cparasitic c=0.2f
.ends vn_path
