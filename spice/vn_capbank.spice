* UNIT CAPACITOR
* 5.77 um square cmim, about 51 fF: kT/C sets C_F = 41u near 2.05 pF, and 0.17% sigma per unit
* Top plate (PLUS) on the accurate node; the bottom plate sees the substrate
.subckt vn_cu T B VSS
XC1 T B cap_cmim w=5.77u l=5.77u
Xwb B VSS cparasitic c=0.25f                   $ Metal5 bottom plate to substrate, estimate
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
* Bottom plate of one beta bit to BB (bit set) or VSS (bit clear). A clear bit's
* charge never moves, so any fixed level serves, and VSS takes one full-drive NMOS
* W scales with the bit so every bit settles with the same RC
.subckt vn_codesw B BB CODE CODEB VDDD VSS wn=0.2u wp=0.4u
XMnb B CODE BB VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMpb B CODEB BB VDDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMnv B CODEB VSS VSS sg13_lv_nmos w={wn/2} l=0.13u ad={wn*0.17u} as={wn*0.17u} pd={wn+0.68u} ps={wn+0.68u}   $ holds a DC level only
.ends vn_codesw

* CODE INVERTER
* Static, minimum size; one serves both sides of a bit
.subckt vn_codeinv CODE CODEB VDDD VSS
XMn CODEB CODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
XMp CODEB CODE VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u
.ends vn_codeinv

* ONE PATH'S ARRAY
.subckt vn_capbank XP XN OUTP OUTN XTP XTN XDP XDN BI1P BI1N BI2P BI2N BDP BDN BBP BBN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDDD VSS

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
XC0P XTP B0P VSS vn_cu
XC1P XTP B1P VSS vn_cu2
XC2P XTP B2P VSS vn_cu4
XC3P XTP B3P VSS vn_cu8
XC4P XTP B4P VSS vn_cu16
XC5P XTP B5P VSS vn_cu32
XC0N XTN B0N VSS vn_cu
XC1N XTN B1N VSS vn_cu2
XC2N XTN B2N VSS vn_cu4
XC3N XTN B3N VSS vn_cu8
XC4N XTN B4N VSS vn_cu16
XC5N XTN B5N VSS vn_cu32

* code inverters
XV0 CODE0 CODEB0 VDDD VSS vn_codeinv
XV1 CODE1 CODEB1 VDDD VSS vn_codeinv
XV2 CODE2 CODEB2 VDDD VSS vn_codeinv
XV3 CODE3 CODEB3 VDDD VSS vn_codeinv
XV4 CODE4 CODEB4 VDDD VSS vn_codeinv
XV5 CODE5 CODEB5 VDDD VSS vn_codeinv

* code switches, 0.2/0.4 um per unit of the bit
XS0P B0P BBP CODE0 CODEB0 VDDD VSS vn_codesw wn=0.2u wp=0.4u
XS1P B1P BBP CODE1 CODEB1 VDDD VSS vn_codesw wn=0.4u wp=0.8u
XS2P B2P BBP CODE2 CODEB2 VDDD VSS vn_codesw wn=0.8u wp=1.6u
XS3P B3P BBP CODE3 CODEB3 VDDD VSS vn_codesw wn=1.6u wp=3.2u
XS4P B4P BBP CODE4 CODEB4 VDDD VSS vn_codesw wn=3.2u wp=6.4u
XS5P B5P BBP CODE5 CODEB5 VDDD VSS vn_codesw wn=6.4u wp=12.8u
XS0N B0N BBN CODE0 CODEB0 VDDD VSS vn_codesw wn=0.2u wp=0.4u
XS1N B1N BBN CODE1 CODEB1 VDDD VSS vn_codesw wn=0.4u wp=0.8u
XS2N B2N BBN CODE2 CODEB2 VDDD VSS vn_codesw wn=0.8u wp=1.6u
XS3N B3N BBN CODE3 CODEB3 VDDD VSS vn_codesw wn=1.6u wp=3.2u
XS4N B4N BBN CODE4 CODEB4 VDDD VSS vn_codesw wn=3.2u wp=6.4u
XS5N B5N BBN CODE5 CODEB5 VDDD VSS vn_codesw wn=6.4u wp=12.8u

* wiring inside the array, estimates
XwXP XP VSS cparasitic c=15f
XwXN XN VSS cparasitic c=15f
XwTP XTP VSS cparasitic c=25f
XwTN XTN VSS cparasitic c=25f
XwDP XDP VSS cparasitic c=5f
XwDN XDN VSS cparasitic c=5f
XwBP BBP VSS cparasitic c=20f
XwBN BBN VSS cparasitic c=20f
XwOP OUTP VSS cparasitic c=15f
XwON OUTN VSS cparasitic c=15f
.ends vn_capbank
