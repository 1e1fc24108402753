* TRANSMISSION GATE
* Junctions: one finger, 0.34 um diffusion on each side
.subckt vn_tg A B EN ENB VDDD VSS wn=1u wp=2u
XMn A EN B VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMp A ENB B VDDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends vn_tg

* ONE PATH'S SWITCHES
.subckt vn_sc XP XN OUTP OUTN XTP XTN XDP XDN BI1P BI1N BI2P BI2N BDP BDN BBP BBN INP INN OTHP OTHN
+ VREFP VREFN VCM PHA PHAE PHC PHCE POL YS DITH TEST CHOP RST DP DN DOUT VDDD VSS

* PHASE DRIVERS
* Both polarities from local inverters, so n and p gates of a switch move together
XiAE1 PHAEB PHAE VDDD VSS sg13g2_inv_2
XiAE2 AE PHAEB VDDD VSS sg13g2_inv_4
XiCE1 PHCEB PHCE VDDD VSS sg13g2_inv_2
XiCE2 CE PHCEB VDDD VSS sg13g2_inv_4
XiA1 PHAB PHA VDDD VSS sg13g2_inv_2
XiA2 A PHAB VDDD VSS sg13g2_inv_4
XiC1 PHCB PHC VDDD VSS sg13g2_inv_2
XiC2 C PHCB VDDD VSS sg13g2_inv_4

* SAMPLING SELECT
* Straight input when POL = 1, crossed when 0; in TEST the 2u part takes the reference
* chopped by CHOP XOR POL, and the 6u part takes VCM
XiT TESTB TEST VDDD VSS sg13g2_inv_1
XiP POLB POL VDDD VSS sg13g2_inv_1
XxCP CP CHOP POL VDDD VSS sg13g2_xor2_1
XiCP CPB CP VDDD VSS sg13g2_inv_1
XnSS SSB PHC TESTB POL VDDD VSS sg13g2_nand3_1
XiSS SS SSB VDDD VSS sg13g2_inv_2
XnSX SXB PHC TESTB POLB VDDD VSS sg13g2_nand3_1
XiSX SX SXB VDDD VSS sg13g2_inv_2
XnRS RSB PHC TEST CP VDDD VSS sg13g2_nand3_1
XiRS RS RSB VDDD VSS sg13g2_inv_1
XnRX RXB PHC TEST CPB VDDD VSS sg13g2_nand3_1
XiRX RX RXB VDDD VSS sg13g2_inv_1
XnTV TVB PHC TEST VDDD VSS sg13g2_nand2_1
XiTV TV TVB VDDD VSS sg13g2_inv_1

* DAC SELECT
XiY YSB YS VDDD VSS sg13g2_inv_1
XnDP DPB_ PHC YS VDDD VSS sg13g2_nand2_1
XiDP DACP DPB_ VDDD VSS sg13g2_inv_2
XnDN DNB_ PHC YSB VDDD VSS sg13g2_nand2_1
XiDN DACN DNB_ VDDD VSS sg13g2_inv_2

* TOP PLATES
* XT carries C_in and the whole beta array (97u, 5 pF): 100 ohm keeps its RC near 0.5 ns
XtTXP XTP XP AE PHAEB VDDD VSS vn_tg wn=6u wp=12u
XtTXN XTN XN AE PHAEB VDDD VSS vn_tg wn=6u wp=12u
XtTVP XTP VCM CE PHCEB VDDD VSS vn_tg wn=6u wp=12u
XtTVN XTN VCM CE PHCEB VDDD VSS vn_tg wn=6u wp=12u
* C_D is 8u: a small gate keeps charge injection on X low
XtDXP XDP XP CE PHCEB VDDD VSS vn_tg wn=1u wp=2u
XtDXN XDN XN CE PHCEB VDDD VSS vn_tg wn=1u wp=2u
XtDVP XDP VCM AE PHAEB VDDD VSS vn_tg wn=1u wp=2u
XtDVN XDN VCM AE PHAEB VDDD VSS vn_tg wn=1u wp=2u

* INPUT BOTTOM PLATES
* 0.4 pF per side through 1 kohm at the pin: the switch adds a few hundred ohms
XtI1SP BI1P INP SS SSB VDDD VSS vn_tg wn=1u wp=2u
XtI1SN BI1N INN SS SSB VDDD VSS vn_tg wn=1u wp=2u
XtI1XP BI1P INN SX SXB VDDD VSS vn_tg wn=1u wp=2u
XtI1XN BI1N INP SX SXB VDDD VSS vn_tg wn=1u wp=2u
XtI2SP BI2P INP SS SSB VDDD VSS vn_tg wn=1u wp=2u
XtI2SN BI2N INN SS SSB VDDD VSS vn_tg wn=1u wp=2u
XtI2XP BI2P INN SX SXB VDDD VSS vn_tg wn=1u wp=2u
XtI2XN BI2N INP SX SXB VDDD VSS vn_tg wn=1u wp=2u
XMR1SP BI1P RSB VREFP VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ self-test only, 0.1 pF
XMR1SN BI1N RS VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR1XP BI1P RX VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR1XN BI1N RXB VREFP VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XtI2TP BI2P VCM TV TVB VDDD VSS vn_tg wn=0.5u wp=1u
XtI2TN BI2N VCM TV TVB VDDD VSS vn_tg wn=0.5u wp=1u
XtI1VP BI1P VCM A PHAB VDDD VSS vn_tg wn=0.5u wp=1u
XtI1VN BI1N VCM A PHAB VDDD VSS vn_tg wn=0.5u wp=1u
XtI2VP BI2P VCM A PHAB VDDD VSS vn_tg wn=1u wp=2u
XtI2VN BI2N VCM A PHAB VDDD VSS vn_tg wn=1u wp=2u

* BETA BOTTOM PLATE
* Up to 89u (4.5 pF) in series with the code switches: 100 ohm each side
XtBOP BBP OTHP A PHAB VDDD VSS vn_tg wn=6u wp=12u
XtBON BBN OTHN A PHAB VDDD VSS vn_tg wn=6u wp=12u
XtBVP BBP VCM C PHCB VDDD VSS vn_tg wn=6u wp=12u
XtBVN BBN VCM C PHCB VDDD VSS vn_tg wn=6u wp=12u

* REFERENCE DAC
* VREFP passes through PMOS alone and VREFN through NMOS alone, each with
* 0.8 V of gate drive at 1.08 V
XMDRP BDP DPB_ VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u    $ 0.4 pF of C_D within 1 ns
XMDFP BDP DACN VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDRN BDN DACP VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDFN BDN DNB_ VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XtDVP2 BDP VCM A PHAB VDDD VSS vn_tg wn=1u wp=2u
XtDVN2 BDN VCM A PHAB VDDD VSS vn_tg wn=1u wp=2u

* INTEGRATOR RESET
* Minimum gate: its off leakage across C_F would make the integrator lossy
XiR RSTB RST VDDD VSS sg13g2_inv_1
XtRP XP OUTP RST RSTB VDDD VSS vn_tg wn=0.5u wp=1u
XtRN XN OUTN RST RSTB VDDD VSS vn_tg wn=0.5u wp=1u

* DITHER SELECT
* Static levels: PMOS passes VREFP, NMOS passes VREFN
XiD DITHB DITH VDDD VSS sg13g2_inv_1
XMDDP DP DITH VREFP VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u    $ static, minimum
XMDSP DP DITH VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
XMDDN DN DITHB VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
XMDSN DN DITHB VREFP VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u

* DE-CHOP
XxO DOUTI YS POL VDDD VSS sg13g2_xor2_1
XbO DOUT DOUTI VDDD VSS sg13g2_buf_2

* wiring, estimates
XwBIP1 BI1P VSS cparasitic c=5f
XwBIN1 BI1N VSS cparasitic c=5f
XwBIP2 BI2P VSS cparasitic c=8f
XwBIN2 BI2N VSS cparasitic c=8f
XwBDP BDP VSS cparasitic c=5f
XwBDN BDN VSS cparasitic c=5f
.ends vn_sc
