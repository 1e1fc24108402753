* NON-OVERLAPPING PHASE GENERATOR
* Latches are a transmission gate and two inverters, one a 0.15/1 um keeper that
* a gate overwrites through a 0.5/1 um pair even at ss_cold; the state holds with
* the clock stopped. Resets are single devices on a latch node, on the side its
* open gate already drives, so they never fight it.
* Junctions: per finger 0.34 um diffusion each side, inner diffusions shared
.subckt vn_phasegen VDDD VSS CLK RSTN PH1 PH1E PH2 PH2E CKA CKB POLA POLB RST

* CLOCK BUFFER
XC1n CKN CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 3 fF on the pad
XC1p CKN CLK VDDD VDDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=4.88u ps=4.88u $ twice the nmos
XC2n CKP CKN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ starts every early fall, fast
XC2p CKP CKN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos

* RESET SYNCHRONISER
* Four latches, as two flops: RST rises at once with RSTN low and falls at the
* second or third CLK rising edge after RSTN rises. S1 is set by RSTN and
* cleared while CLK is low; a release at the end of a low phase may leave it
* undecided, and M2, open while CLK is high, gives it half a period to settle
XS1r S1 RSTN VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ beats the keeper
XS1a S1 CKN S1X VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack beats the keeper
XS1b S1X RSTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as its pair
XS1in R1N S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives a latch
XS1ip R1N S1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
XS1kn S1 R1N VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XS1kp S1 R1N VDDD VDDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XM2tn R1N CKP M2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes the 0s
XM2tp R1N CKN M2 VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes a 1 over the keeper at ss_cold
XM2in M2B M2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives a latch
XM2ip M2B M2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
XM2kn M2 M2B VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XM2kp M2 M2B VDDD VDDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XM2r M2 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clear, beats the keeper
XS2tn M2B CKN S2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes the 0s
XS2tp M2B CKP S2 VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes a 1 over the keeper at ss_cold
XS2in S2B S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives a latch
XS2ip S2B S2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
XS2kn S2 S2B VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XS2kp S2 S2B VDDD VDDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XS2r S2 R1N VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clear, beats the keeper
XS3tn S2B CKP S3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes the 0s
XS3tp S2B CKN S3 VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes a 1 over the keeper at ss_cold
XS3in RST S3 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 40 fF of reset switches
XS3ip RST S3 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos
XS3kn S3 RST VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XS3kp S3 RST VDDD VDDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XS3r S3 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clear, beats the keeper

* SLOT PARITY
* The parity of the slot is held by the phase loop below, which keeps either
* phase pair on by itself. MT takes "even slot, running" (CKA and RST low) while
* CLK is low; while CLK is high it gates the clock into X1 or X2, as a clock gate
* does, and the low one takes the ending slot's early phase down. Every early
* phase thus falls through the same five gates after CLK, whatever the counter
* does. DT reads CKA, not EN1N: a stack switching together with the early
* driver stopped trapezoidal runs at reltol 1e-3 (timestep too small)
XDTn1 DT CKA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives a latch
XDTn2 DT RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as its pair
XDTp1 DTY CKA VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ series pair
XDTp2 DT RST DTY VDDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as its pair
XMTtn DT CKN MT VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes the 0s
XMTtp DT CKP MT VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes a 1 over the keeper at ss_cold
XMTin MTB MT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two gates
XMTip MTB MT VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
XMTkn MT MTB VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XMTkp MT MTB VDDD VDDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XX1n1 X1 CKP X1Y VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast fall after CLK
XX1n2 X1Y MT VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as its pair
XX1p1 X1 CKP VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ rise is not timed
XX1p2 X1 MT VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as its pair
XX2n1 X2 CKP X2Y VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as X1
XX2n2 X2Y MTB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as its pair
XX2n3 X2 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ reset only
XX2p1 X2Z CKP VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ in series with RST
XX2p2 X2Z MTB VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as its pair
XX2p3 X2 RST X2Z VDDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as its pair
XGAn GA X1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one gate
XGAp GA X1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
XGBn GB X2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one gate
XGBp GB X2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos

* POLARITIES
* Johnson pair of inverting latches: POLA takes NOT POLB in the gated clock GA
* (CLK high after an even slot), POLB takes POLA in GB (after an odd slot). The
* windows never overlap and each latch's input is still while it is open. In
* reset both are set and GB is open, passing the same 1
XSAtn POLB GA SA VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes the 0s
XSAtp POLB X1 SA VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes a 1 over the keeper at ss_cold
XSAin POLA SA VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 30 fF of chopper logic
XSAip POLA SA VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos
XSAkn SA POLA VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XSAkp SA POLA VDDD VDDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XSAr SA RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ preset, beats the keeper
XDBn DB POLA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives a latch
XDBp DB POLA VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
XSBtn DB GB SB VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes the 0s
XSBtp DB X2 SB VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes a 1 over the keeper at ss_cold
XSBin POLB SB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 30 fF of chopper logic
XSBip POLB SB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos
XSBkn SB POLB VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XSBkp SB POLB VDDD VDDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XSBr SB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ preset, beats the keeper

* PHASE 1 (EVEN SLOTS)
* X1 low takes the early phase down; it comes up only after F2N, the tail of
* PH2's delay. RC delays spread less over the corners than gate delays, and
* each is squared by an inverter: the comparator clock follows the early phase
* by a short RC, the late phase follows it by a long one, and F1N follows the
* late phase by another
XE1n1 EN1N X1 E1X VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives the early driver
XE1n2 E1X F2N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as its pair
XE1p1 EN1N X1 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast rise, early fall
XE1p2 EN1N F2N VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as its pair
XO1En PH1E EN1N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u $ 250 fF in 0.2 ns
XO1Ep PH1E EN1N VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ rise as fast as the fall
XR1C PH1E M1C VSS rppd w=0.5e-6 l=11e-6 $ about 6 kOhm
XC1C M1C VSS cap_cmim w=5.77u l=5.77u $ about 51 fF, comparator clock lag
XK1n CKA M1C VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 35 fF of comparator clock
XK1p CKA M1C VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos
XR1L PH1E M1L VSS rppd w=0.5e-6 l=27e-6 $ about 14 kOhm
XC1L M1L VSS cap_cmim w=8u l=8u $ about 97 fF, first and last gap
XL1n L1N M1L VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ squares the RC edge
XL1p L1N M1L VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos
XO1n PH1 L1N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u $ 250 fF of bottom-plate switches
XO1p PH1 L1N VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ rise as fast as the fall
XR1F L1N F1N VSS rppd w=0.5e-6 l=36e-6 $ about 19 kOhm
XC1F F1N VSS cap_cmim w=8u l=8u $ about 97 fF, middle gap

* PHASE 2 (ODD SLOTS)
XE2n1 EN2N X2 E2X VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives the early driver
XE2n2 E2X F1N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as its pair
XE2p1 EN2N X2 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast rise, early fall
XE2p2 EN2N F1N VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as its pair
XO2En PH2E EN2N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u $ 250 fF in 0.2 ns
XO2Ep PH2E EN2N VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ rise as fast as the fall
XR2C PH2E M2C VSS rppd w=0.5e-6 l=11e-6 $ about 6 kOhm
XC2C M2C VSS cap_cmim w=5.77u l=5.77u $ about 51 fF, comparator clock lag
XK2n CKB M2C VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 35 fF of comparator clock
XK2p CKB M2C VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos
XR2L PH2E M2L VSS rppd w=0.5e-6 l=27e-6 $ about 14 kOhm
XC2L M2L VSS cap_cmim w=8u l=8u $ about 97 fF, first and last gap
XL2n L2N M2L VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ squares the RC edge
XL2p L2N M2L VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos
XO2n PH2 L2N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u $ 250 fF of bottom-plate switches
XO2p PH2 L2N VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ rise as fast as the fall
XR2F L2N F2N VSS rppd w=0.5e-6 l=36e-6 $ about 19 kOhm
XC2F F2N VSS cap_cmim w=8u l=8u $ about 97 fF, middle gap

* WIRE LOADS
Xw1 CLK VSS cparasitic c=2f
Xw2 CKN VSS cparasitic c=3f $ clock to five latches
Xw3 CKP VSS cparasitic c=3f
Xw4 S1 VSS cparasitic c=1f
Xw5 S1X VSS cparasitic c=0.3f
Xw6 R1N VSS cparasitic c=1f
Xw7 M2 VSS cparasitic c=1f
Xw8 M2B VSS cparasitic c=1f
Xw9 S2 VSS cparasitic c=1f
Xw10 S2B VSS cparasitic c=1f
Xw11 S3 VSS cparasitic c=1f
Xw12 RST VSS cparasitic c=3f
Xw13 DT VSS cparasitic c=1f
Xw14 DTY VSS cparasitic c=0.3f
Xw15 MT VSS cparasitic c=1f
Xw16 MTB VSS cparasitic c=1f
Xw17 X1 VSS cparasitic c=1.5f
Xw18 X1Y VSS cparasitic c=0.3f
Xw19 X2 VSS cparasitic c=1.5f
Xw20 X2Y VSS cparasitic c=0.3f
Xw21 X2Z VSS cparasitic c=0.3f
Xw22 GA VSS cparasitic c=1f
Xw23 GB VSS cparasitic c=1f
Xw24 SA VSS cparasitic c=1f
Xw25 SB VSS cparasitic c=1f
Xw26 DB VSS cparasitic c=1f
Xw27 E1X VSS cparasitic c=0.3f
Xw28 E2X VSS cparasitic c=0.3f
Xw29 EN1N VSS cparasitic c=1f
Xw30 EN2N VSS cparasitic c=1f
Xw31 L1N VSS cparasitic c=1f
Xw32 L2N VSS cparasitic c=1f
.ends vn_phasegen
