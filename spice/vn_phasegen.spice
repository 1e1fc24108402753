* NON-OVERLAP DELAY
* Poly resistor into a MIM capacitor, squared by an inverter: RC spreads less over
* the corners than gate delays, which keeps the gap at ff_cold above 1 ns
.subckt vn_rcdly A XB VDDD VSS
XR A M VSS rppd w=0.5e-6 l=26e-6 $ about 14 kOhm, 0.7 RC sets most of the gap
XC M VSS cap_cmim w=8u l=8u $ about 97 fF
Xi XB M VDDD VSS sg13g2_inv_1 $ squares the slow RC edge
.ends vn_rcdly

* NON-OVERLAPPING PHASE GENERATOR
.subckt vn_phasegen VDDD VSS CLK RSTN PH1 PH1E PH2 PH2E CKA CKB POLA POLB RST

* RESET SYNCHRONISER
* Asserted at once by RSTN, released on the second CLK edge after RSTN rises
Xtie ONE VDDD VSS sg13g2_tiehi
Xs1 S1 S1N CLK ONE RSTN VDDD VSS sg13g2_dfrbp_1
Xs2 RUN RSTI CLK S1 RSTN VDDD VSS sg13g2_dfrbp_1
Xrst RST RSTI VDDD VSS sg13g2_buf_4 $ both paths' integrator reset switches

* SLOT COUNTER
* Every next state is gated by RUN as well as cleared by it, so a reset released
* close to a CLK edge still loads zero
Xa0 D0N B0NE RUN VDDD VSS sg13g2_nand2_1
Xi0 D0 D0N VDDD VSS sg13g2_inv_1
Xb0 B0 B0NE CLK D0 RUN VDDD VSS sg13g2_dfrbp_1
Xx1 X01 B1 B0 VDDD VSS sg13g2_xor2_1
Xa1 D1 X01 RUN VDDD VSS sg13g2_and2_1
Xb1 B1 B1N CLK D1 RUN VDDD VSS sg13g2_dfrbp_1

* EARLY SLOT SELECTS
* The inverted output is one stage ahead of Q. A second flop holds NOT b0, so
* both slot selects come from an inverted output; it has no clear (a clear
* would give b0 = 1), and D0N loads it on the first CLK edge of a reset
Xb0n B0N B0E CLK D0N VDDD VDDD VSS sg13g2_dfrbp_1

* POLARITIES
* The flop holds NOT POLA, whose next value is NOT b1, so POLA = NOT (b1 XOR b0)
* after the edge with no decoding glitch; POLB is NOT b1 straight from its flop
Xap DPA B1N RUN VDDD VSS sg13g2_and2_1
Xpa PAN POLAI CLK DPA RUN VDDD VSS sg13g2_dfrbp_1
Xpola POLA POLAI VDDD VSS sg13g2_buf_2 $ chopper selects of both paths
Xpolb POLB B1N VDDD VSS sg13g2_buf_2

* COMPARATOR CLOCKS
* One gate after the early selects where the phases take two, so the ending
* path's comparator clock rises before its top plates open
XckA CKA B0NE VDDD VSS sg13g2_inv_2 $ one comparator tail and precharge
XckB CKB B0E VDDD VSS sg13g2_inv_2

* PHASE 1 (EVEN SLOTS)
* The early phase waits one delay after PH2 has fallen, the late phase follows it
* by one delay; feedback is taken from the driven outputs. The slow select of the
* other flop must agree before a phase rises, so the two can never start together.
* Only the early select is on the falling edge's path
Xg1 G1 B0N F2N VDDD VSS sg13g2_and2_1
Xn1 EN1N B0NE G1 VDDD VSS sg13g2_nand2_2 $ drives the inv_8 input
Xo1e PH1E EN1N VDDD VSS sg13g2_inv_8 $ 150 to 300 fF of switch gates
Xd1 PH1E L1N VDDD VSS vn_rcdly
Xo1 PH1 L1N VDDD VSS sg13g2_inv_8
Xf1 PH1 F1N VDDD VSS vn_rcdly

* PHASE 2 (ODD SLOTS)
Xg2 G2 B0 F1N VDDD VSS sg13g2_and2_1
Xn2 EN2N B0E G2 VDDD VSS sg13g2_nand2_2
Xo2e PH2E EN2N VDDD VSS sg13g2_inv_8
Xd2 PH2E L2N VDDD VSS vn_rcdly
Xo2 PH2 L2N VDDD VSS sg13g2_inv_8
Xf2 PH2 F2N VDDD VSS vn_rcdly

* WIRE LOADS
Xw0 CLK VSS cparasitic c=4f $ clock to six flops
Xw1 B0 VSS cparasitic c=2f
Xw2 B0NE VSS cparasitic c=3f
Xw3 B0E VSS cparasitic c=3f
Xw4 RUN VSS cparasitic c=3f
Xw5 EN1N VSS cparasitic c=2f
Xw6 EN2N VSS cparasitic c=2f
Xw7 F1N VSS cparasitic c=2f
Xw8 F2N VSS cparasitic c=2f
Xw9 L1N VSS cparasitic c=2f
Xw10 L2N VSS cparasitic c=2f
.ends vn_phasegen
