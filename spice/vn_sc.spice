* TRANSMISSION GATE
* Junctions: one finger, 0.34 um diffusion on each side
.subckt vn_tg A B EN ENB VDDD VSS wn=1u wp=2u
XMn A EN B VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMp A ENB B VDDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends vn_tg

* TRANSMISSION GATE, PMOS WELL ON ONE SIDE
* At mid-supply the PMOS with its well at VDDD carries a 0.5 V body bias and is five times
* weaker than one whose well sits on the quiet side W of the switch
.subckt vn_tgw A B EN ENB W VSS wn=1u wp=2u
XMn A EN B VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMp A ENB B W sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends vn_tgw

* PMOS SWITCH
.subckt vn_psw A B ENB VDDD w=1u
XMp A ENB B VDDD sg13_lv_pmos w={w} l=0.13u ad={w*0.34u} as={w*0.34u} pd={2*w+0.68u} ps={2*w+0.68u}
.ends vn_psw

* BOOTSTRAPPED SWITCH
* One NMOS whose gate rides VDDD above the driven side A, so its resistance holds across
* 0.25 to 0.85 V: a transmission gate of 12u/36u reads 13.5 kohm at 0.6 V at ss_cold
* (both devices near threshold), 55 ns on the beta array. Off: CB charges to VDDD, G is
* held low through a cascode. On: CB stands between A and G. No gate oxide sees more than
* VDDD; the PMOS wells ride on the top plate T, which with G's junctions reaches A + VDDD
* (2.17 V at ff_cold) against the substrate, far below junction breakdown
.subckt vn_boot A B ON OFF VDDD VSS w=12u
XMs B G A VSS sg13_lv_nmos w={w} l=0.13u ad={w*0.34u} as={w*0.34u} pd={2*w+0.68u} ps={2*w+0.68u}
XMa K G A VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ CB bottom onto A
XMk K OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ CB bottom to ground
XMt VDDD G T T sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ charges CB; off once G rises
XMg G P T T sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ CB top onto G
XMp P ON VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ holds XMg off
XMq P ON K VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ turns XMg on
XMc G VDDD C VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ cascode: G reaches A + VDDD
XMd C OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCB T K cap_cmim w=14u l=14u   $ 0.29 pF against about 60 fF on G: VGS near 0.9 VDDD
* The gate drive P and the cascode's middle C are a few femtofarads of junction; the kit's
* PSP, which has no voltage limiting, then took Newton steps there that ended the
* whole-circuit run at a CLK edge (doc/failures.md). About 15 fF each holds them
XCP P VSS cap_cmim w=3u l=3u
XCC C VSS cap_cmim w=3u l=3u
.ends

* INVERTER
.subckt vn_sc_inv Y A VDDD VSS wn=0.5u wp=1u
XMn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMp Y A VDDD VDDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends vn_sc_inv

* ONE PATH'S SWITCHES
* Series structures replace decoding: every select that is static through a slot
* (TEST, CHOP, POL, YS) sits in series with one switch on a plain phase
.subckt vn_sc XP XN OUTP OUTN XTP XTN XDP XDN BI1P BI1N BI2P BI2N BDP BDN BBP BBN INP INN OTHP OTHN
+ VREFP VREFN VCM PHA PHAE PHC PHCE POL YS DITH TEST CHOP RST DP DN DOUT VDDD VSS

* PHASE COMPLEMENTS
* n gates take the phase ports; one inverter each drives the p gates, about 0.1 ns behind
XiAE AEB PHAE VDDD VSS vn_sc_inv wn=2u wp=4u      $ 56 um of p gates
XiCE CEB PHCE VDDD VSS vn_sc_inv wn=2u wp=4u      $ 56 um of p gates
XiA AB PHA VDDD VSS vn_sc_inv wn=2u wp=4u         $ 84 um of p gates
XiC CB PHC VDDD VSS vn_sc_inv wn=2u wp=4u         $ 70 um of p gates

* STATIC COMPLEMENTS
XiP POLB POL VDDD VSS vn_sc_inv wn=1u wp=2u       $ chopper p gates, ready long before PHC
XiY YSB YS VDDD VSS vn_sc_inv wn=0.5u wp=1u       $ DAC selects, settled before PHC
XiT TESTB TEST VDDD VSS vn_sc_inv wn=0.5u wp=1u   $ static
XiH CHOPB CHOP VDDD VSS vn_sc_inv wn=0.5u wp=1u   $ static
XiR RSTB RST VDDD VSS vn_sc_inv wn=0.5u wp=1u     $ two 1u p gates

* TOP PLATES
* Top plates rest at VREFP, 0.3 V above mid-supply, where one PMOS conducts at every
* corner. XT carries C_in and the whole beta array (97u, 5 pF)
XpTXP XTP XP AEB VDDD vn_psw w=24u        $ 175 ohm at ss_cold, 0.9 ns on 5 pF
XpTXN XTN XN AEB VDDD vn_psw w=24u
XpTVP XTP VREFP CEB VDDD vn_psw w=24u
XpTVN XTN VREFP CEB VDDD vn_psw w=24u
* C_D is 8u: a small gate keeps charge injection on X low
XpDXP XDP XP CEB VDDD vn_psw w=4u          $ 1 kohm at ss_cold, 0.4 ns on 0.4 pF
XpDXN XDN XN CEB VDDD vn_psw w=4u
XpDVP XDP VREFP AEB VDDD vn_psw w=4u
XpDVN XDN VREFP AEB VDDD vn_psw w=4u

* INPUT BOTTOM PLATES
* Pin, TEST select, PHC sampler, POL chopper, BI1; BI2 hangs on BI1 outside TEST.
* Three 4u/8u gates in series, each about 5 kohm at ss_cold with its well on the pin side.
* The chopper sits behind the sampler: when POL flips, both its sides rest at VCM and
* the pins, which the other path may still be sampling, see no charge
XtMP UP INP TESTB TEST INP VSS vn_tgw wn=4u wp=8u   $ TEST select, static
XtMN UN INN TESTB TEST INN VSS vn_tgw wn=4u wp=8u
XtSP VP UP PHC CB UP VSS vn_tgw wn=4u wp=8u        $ sampler, 0.4 pF
XtSN VN UN PHC CB UN VSS vn_tgw wn=4u wp=8u
XtCSP BI1P VP POL POLB VP VSS vn_tgw wn=4u wp=8u   $ chopper, straight when POL = 1
XtCSN BI1N VN POL POLB VN VSS vn_tgw wn=4u wp=8u
XtCXP BI1P VN POLB POL VN VSS vn_tgw wn=4u wp=8u
XtCXN BI1N VP POLB POL VP VSS vn_tgw wn=4u wp=8u
XtJP BI2P BI1P TESTB TEST BI1P VSS vn_tgw wn=4u wp=8u $ BI2 joins BI1 outside TEST
XtJN BI2N BI1N TESTB TEST BI1N VSS vn_tgw wn=4u wp=8u
* PHA reset of both, BI2 through the join outside TEST
XtI1VP BI1P VCM PHA AB VCM VSS vn_tgw wn=2u wp=4u   $ 0.4 pF, about 10 kohm at ss_cold
XtI1VN BI1N VCM PHA AB VCM VSS vn_tgw wn=2u wp=4u

* SELF-TEST
* In TEST the pins are cut off and the sampler takes the reference chopped by CHOP, so
* the POL chopper makes CHOP XOR POL; VREFP passes PMOS, VREFN NMOS
XMQP QP TESTB VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ two in series, the old 1u
XMRPP UP CHOP QP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMRPN UN CHOPB QP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMQN QN TEST VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ two in series, the old 0.5u
XMRNP UP CHOP QN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRNN UN CHOPB QN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* In TEST BI2 holds VCM on PHA and PHC and moves almost no charge, so NMOS alone will do
XMWP WP TEST BI2P VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u    $ two in series near the old 1u/2u at tt
XMWAP VCM PHA WP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMWCP VCM PHC WP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMWN WN TEST BI2N VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMWAN VCM PHA WN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMWCN VCM PHC WN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* BETA BOTTOM PLATE
* Up to 89u (4.5 pF) behind the code switches, swinging with the other path's output
* across mid-supply: bootstrapped, 128 ohm worst from 0.3 to 0.8 V at ss_cold (sc_switch, extracted)
XbBOP OTHP BBP PHA AB VDDD VSS vn_boot w=12u
XbBON OTHN BBN PHA AB VDDD VSS vn_boot w=12u
XbBVP VCM BBP PHC CB VDDD VSS vn_boot w=6u      $ reset, from either end of the swing
XbBVN VCM BBN PHC CB VDDD VSS vn_boot w=6u

* REFERENCE DAC
* One PHC device per reference, then YS steers it to one side. When YS changes, PHC is
* off and both sides and the shared nodes rest at VCM. In series they keep the old 2u PMOS
* and 1u NMOS; the wide half is on PHC, so YS, a latch output, sees little gate
XMDCP CP CB VREFP VDDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u   $ VREFP on PHC
XMDPP BDP YSB CP VDDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u     $ to p when YS = 1
XMDPN BDN YS CP VDDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u      $ to n when YS = 0
XMDCN CN PHC VREFN VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u     $ VREFN on PHC
XMDNN BDN YS CN VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u      $ to n when YS = 1
XMDNP BDP YSB CN VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u     $ to p when YS = 0
XtDVP2 BDP VCM PHA AB VCM VSS vn_tgw wn=1u wp=2u      $ C_D bottom reset, 20 kohm and 8 ns at ss_cold
XtDVN2 BDN VCM PHA AB VCM VSS vn_tgw wn=1u wp=2u

* INTEGRATOR RESET
* X to VREFP and OUT to VCM leave C_F charged as in operation, with the OTA's inputs at
* the top plates' level; the CMFB sense capacitors leave reset charged as in operation.
* X held at VCM instead starts the first slots with the OTA's input common mode 0.3 V low
* and its tail squeezed (475 ns to settle at ss_cold in ota_step). One PMOS near VREFP; small, since
* its off leakage across C_F would make the integrator lossy
XpRP XP VREFP RSTB VDDD vn_psw w=1u
XpRN XN VREFP RSTB VDDD vn_psw w=1u
XtVP OUTP VCM RST RSTB VCM VSS vn_tgw wn=2u wp=16u      $ 2.6 kohm at ss_cold against the OTA's CM imbalance, up to 13 uA
XtVN OUTN VCM RST RSTB VCM VSS vn_tgw wn=2u wp=16u

* DITHER SELECT
* Static levels: PMOS passes VREFP, NMOS passes VREFN, each side from its own select.
* The comparator's tail kicks its dither gates when CK rises, so each gate also sits on
* a unit capacitor; a select that reads the other side's level would pass the kick on
XiD DITHB DITH VDDD VSS vn_sc_inv wn=0.3u wp=0.6u    $ static, minimum
XMDDP DP DITH VREFP VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u    $ static, minimum
XMDSP DP DITH VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
XMDDN DN DITHB VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
XMDSN DN DITHB VREFP VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u
XCDP DP VSS cap_cmim w=5.77u l=5.77u    $ about 51 fF: the tail step moved the bare node 80 mV, now about 10 mV
XCDN DN VSS cap_cmim w=5.77u l=5.77u

* DE-CHOP
* DOUT = YS XOR POL as a POL-steered mux of YS and YSB; 5 fF off the block
XtOS DOUT YS POLB POL VDDD VSS vn_tg wn=0.5u wp=1u   $ YS when POL = 0; 5 fF, minimum
XtOX DOUT YSB POL POLB VDDD VSS vn_tg wn=0.5u wp=1u  $ YSB when POL = 1
.ends vn_sc
