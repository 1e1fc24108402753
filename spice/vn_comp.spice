* STRONGARM COMPARATOR WITH DITHER PAIR AND SR LATCH
* CK high evaluates, CK low precharges every internal node to VDDD
* Junctions: per finger 0.34 um diffusion each side, inner diffusions shared
.subckt vn_comp VDDD VSS INP INN DP DN CK Q QB

* TAIL
XM0 T CK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ twice the pair's evaluation current, fast start

* MAIN PAIR
* Four fingers of 1.5 um, drawn as two halves of two fingers on two crossed rows
XM1 XP INP T VSS sg13_lv_nmos w=6u l=0.3u ng=4 ad=1.02p as=1.53p pd=3.36u ps=5.04u $ 6 x 0.3 um2 gives about 4 mV offset sigma
XM2 XN INN T VSS sg13_lv_nmos w=6u l=0.3u ng=4 ad=1.02p as=1.53p pd=3.36u ps=5.04u

* DITHER PAIR
* DP and DN sit 0.6 V apart, so the pair is fully steered and adds a fixed current
* difference, which is worth about 29 mV at the inputs (FS/4 through k = 8/41)
XMD1 XP DP T VSS sg13_lv_nmos w=0.7u l=1u ad=0.24p as=0.24p pd=2.08u ps=2.08u $ comp bench on the extracted layout: 29 mV at tt
XMD2 XN DN T VSS sg13_lv_nmos w=0.7u l=1u ad=0.24p as=0.24p pd=2.08u ps=2.08u

* CROSS-COUPLED PAIRS
* ON falls when INP is above INN
XM3 ON OP XP VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ regeneration gm against the output nodes
XM4 OP ON XN VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM5 ON OP VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ restores the high side to the rail
XM6 OP ON VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PRECHARGE
XMR1 ON CK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ resets within a few ns, small load on CK
XMR2 OP CK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR3 XP CK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ clears the pair's drains, no memory
XMR4 XN CK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT INVERTERS
* A fixed load on ON and OP whatever the latch holds, else the stored state
* gives hysteresis
XNI1 ONB ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ small equal loads on ON and OP
XPI1 ONB ON VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
XNI2 OPB OP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XPI2 OPB OP VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u

* SR LATCH
* NOR latch, both inputs idle low during precharge, so it holds the last decision
XNS1 QB ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sets against the pmos stack
XNS2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPS1 PS1 ONB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pair, twice the width
XPS2 QB Q PS1 VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNR1 Q OPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNR2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPR1 PR1 OPB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR2 Q QB PR1 VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends vn_comp
