* UNIT CAPACITOR
* 5.77 um square cmim, about 51 fF: kT/C sets C_F = 41u near 2.05 pF, and 0.17% sigma per unit
* Top plate (PLUS) on the accurate node
.subckt vn_cu T B VSS
XC1 T B cap_cmim w=5.77u l=5.77u
.ends vn_cu

* Binary groups of separate units, so each unit draws its own mismatch
.subckt vn_cu2 T B VSS
X1 T B VSS vn_cu
X2 T B VSS vn_cu
.ends vn_cu2

.subckt vn_cu4 T B VSS
X1 T B VSS vn_cu2
X2 T B VSS vn_cu2
.ends vn_cu4

.subckt vn_cu8 T B VSS
X1 T B VSS vn_cu4
X2 T B VSS vn_cu4
.ends vn_cu8

.subckt vn_cu16 T B VSS
X1 T B VSS vn_cu8
X2 T B VSS vn_cu8
.ends vn_cu16

.subckt vn_cu32 T B VSS
X1 T B VSS vn_cu16
X2 T B VSS vn_cu16
.ends vn_cu32

* CODE SWITCH
* A set bit joins its top plate to XT, a clear bit holds it at VREFP. Every bottom
* plate stays on BB. The tops sit near VREFP, where one PMOS conducts well at every
* corner; at mid-supply a transmission gate is tens of kilohms at ss_cold
.subckt vn_codesw T XT VREFP CODE CODEB VDDD w=0.3u
XMs T CODEB XT VDDD sg13_lv_pmos w={w} l=0.13u ad={w*0.34u} as={w*0.34u} pd={2*w+0.68u} ps={2*w+0.68u}
XMd T CODE VREFP VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u   $ holds a clear bit's top at VREFP within a few ns: a floating top that rides on BB and relaxes slowly leaves a tail of 0.2 mV in the next slot
.ends vn_codesw

* CODE INVERTER
* Static, minimum size; one serves both sides of a bit
.subckt vn_codeinv CODE CODEB VDDD VSS
XMn CODEB CODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
XMp CODEB CODE VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u
.ends vn_codeinv

* ONE PATH'S ARRAY
.subckt vn_capbank XP XN OUTP OUTN XTP XTN XDP XDN BI1P BI1N BI2P BI2N BDP BDN BBP BBN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VREFP VDDD VSS

* integrator C_F = 41u
XF32P XP OUTP VSS vn_cu32
XF8P XP OUTP VSS vn_cu8
XF1P XP OUTP VSS vn_cu
XF32N XN OUTN VSS vn_cu32
XF8N XN OUTN VSS vn_cu8
XF1N XN OUTN VSS vn_cu

* input C_in = 2u (self-test) + 6u
XI1P XTP BI1P VSS vn_cu2
XI2AP XTP BI2P VSS vn_cu4
XI2BP XTP BI2P VSS vn_cu2
XI1N XTN BI1N VSS vn_cu2
XI2AN XTN BI2N VSS vn_cu4
XI2BN XTN BI2N VSS vn_cu2

* reference DAC C_D = 8u
XDP XDP BDP VSS vn_cu8
XDN XDN BDN VSS vn_cu8

* beta fixed part 26u
XB16P XTP BBP VSS vn_cu16
XB8P XTP BBP VSS vn_cu8
XB2P XTP BBP VSS vn_cu2
XB16N XTN BBN VSS vn_cu16
XB8N XTN BBN VSS vn_cu8
XB2N XTN BBN VSS vn_cu2

* beta code bits 1u to 32u
XC0P T0P BBP VSS vn_cu
XC1P T1P BBP VSS vn_cu2
XC2P T2P BBP VSS vn_cu4
XC3P T3P BBP VSS vn_cu8
XC4P T4P BBP VSS vn_cu16
XC5P T5P BBP VSS vn_cu32
XC0N T0N BBN VSS vn_cu
XC1N T1N BBN VSS vn_cu2
XC2N T2N BBN VSS vn_cu4
XC3N T3N BBN VSS vn_cu8
XC4N T4N BBN VSS vn_cu16
XC5N T5N BBN VSS vn_cu32

* code inverters
XV0 CODE0 CODEB0 VDDD VSS vn_codeinv
XV1 CODE1 CODEB1 VDDD VSS vn_codeinv
XV2 CODE2 CODEB2 VDDD VSS vn_codeinv
XV3 CODE3 CODEB3 VDDD VSS vn_codeinv
XV4 CODE4 CODEB4 VDDD VSS vn_codeinv
XV5 CODE5 CODEB5 VDDD VSS vn_codeinv

* code switches, 0.15 um of PMOS per unit, 1 kohm and 1.6 ns on 32u at ss_cold
XS0P T0P XTP VREFP CODE0 CODEB0 VDDD vn_codesw w=0.3u
XS1P T1P XTP VREFP CODE1 CODEB1 VDDD vn_codesw w=0.3u
XS2P T2P XTP VREFP CODE2 CODEB2 VDDD vn_codesw w=0.6u
XS3P T3P XTP VREFP CODE3 CODEB3 VDDD vn_codesw w=1.2u
XS4P T4P XTP VREFP CODE4 CODEB4 VDDD vn_codesw w=2.4u
XS5P T5P XTP VREFP CODE5 CODEB5 VDDD vn_codesw w=4.8u
XS0N T0N XTN VREFP CODE0 CODEB0 VDDD vn_codesw w=0.3u
XS1N T1N XTN VREFP CODE1 CODEB1 VDDD vn_codesw w=0.3u
XS2N T2N XTN VREFP CODE2 CODEB2 VDDD vn_codesw w=0.6u
XS3N T3N XTN VREFP CODE3 CODEB3 VDDD vn_codesw w=1.2u
XS4N T4N XTN VREFP CODE4 CODEB4 VDDD vn_codesw w=2.4u
XS5N T5N XTN VREFP CODE5 CODEB5 VDDD vn_codesw w=4.8u

.ends vn_capbank
