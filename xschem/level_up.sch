v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core to rail level shifter} 0 -560 0 0 0.4 0.4 {}
T {out = in AND en AND VDDC present. en is the rail-level test enable, tied low in mission, so VDDC and the engine can never reach the divider or rst_n then. In test mode a lost VDDC turns out low.} 0 -520 0 0 0.25 0.25 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -400 0 0 {name=p2 lab=VDDC}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=in}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=en}
C {opin.sym} -300 -240 0 0 {name=p6 lab=out}

C {sg13g2_pr/sg13_hv_pmos.sym} 80 -400 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -430 0 0 {name=l1 lab=VDDC}
C {lab_pin.sym} 60 -400 0 0 {name=l2 lab=in}
C {lab_pin.sym} 100 -370 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 100 -400 2 0 {name=l4 lab=VDDC}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -300 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} 60 -300 0 0 {name=l6 lab=in}
C {lab_pin.sym} 100 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 100 -300 2 0 {name=l8 lab=VSS}
T {input inverter on VDDC, thick oxide so it survives a 1.32 V core} 120 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 380 -400 0 0 {name=MLP1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 360 -400 0 0 {name=l10 lab=q}
C {lab_pin.sym} 400 -370 0 0 {name=l11 lab=q_n}
C {lab_pin.sym} 400 -400 2 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -400 0 0 {name=MLP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 560 -400 0 0 {name=l14 lab=q_n}
C {lab_pin.sym} 600 -370 0 0 {name=l15 lab=q}
C {lab_pin.sym} 600 -400 2 0 {name=l16 lab=VDD}
T {latch loads: long and narrow so a 1.08 V gate on the pull-downs wins when slow and cold. MLP1 is twice MLP2 so that the latch powers up with q low while VDDC is absent.} 620 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -300 0 0 {name=MLN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l17 lab=q_n}
C {lab_pin.sym} 360 -300 0 0 {name=l18 lab=in}
C {lab_pin.sym} 400 -270 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 400 -300 2 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -300 0 0 {name=MLN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l21 lab=q}
C {lab_pin.sym} 560 -300 0 0 {name=l22 lab=in_n}
C {lab_pin.sym} 600 -270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 600 -300 2 0 {name=l24 lab=VSS}
T {pull-downs driven from VDDC} 620 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 380 -160 0 0 {name=MGP[1:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -190 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 360 -160 0 0 {name=l34 lab=q,en}
C {lab_pin.sym} 400 -130 0 0 {name=l35 lab=gate_n}
C {lab_pin.sym} 400 -160 2 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -60 0 0 {name=MGN[2:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -90 0 0 {name=l37 lab=gate_n,stack,stack_c}
C {lab_pin.sym} 360 -60 0 0 {name=l38 lab=q,en,VDDC}
C {lab_pin.sym} 400 -30 0 0 {name=l39 lab=stack,stack_c,VSS}
C {lab_pin.sym} 400 -60 2 0 {name=l40 lab=VSS}
T {NAND of q and en, with VDDC itself as a third series gate: the VDDC device sits at the bottom, where its 1.08 V gate sees the most drive} 420 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 680 -160 0 0 {name=MOP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -190 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 660 -160 0 0 {name=l42 lab=gate_n}
C {lab_pin.sym} 700 -130 0 0 {name=l43 lab=out}
C {lab_pin.sym} 700 -160 2 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -60 0 0 {name=MON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -90 0 0 {name=l45 lab=out}
C {lab_pin.sym} 660 -60 0 0 {name=l46 lab=gate_n}
C {lab_pin.sym} 700 -30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 700 -60 2 0 {name=l48 lab=VSS}
T {output inverter, drives the divider's select gates} 720 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -60 0 0 {name=MQD l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -90 0 0 {name=l29 lab=q}
C {lab_pin.sym} 60 -60 0 0 {name=l30 lab=q_n}
C {lab_pin.sym} 100 -30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 100 -60 2 0 {name=l32 lab=VSS}
T {holds q low while q_n is high, so the latch has one state with both inputs off and no static current in either state} 120 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 60 0 0 {name=MGW l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 360 60 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 400 90 0 0 {name=l51 lab=gate_n}
C {lab_pin.sym} 400 60 2 0 {name=l52 lab=VDD}
T {weak pull-up: with VDDC lost while en and q are high, no branch of the NAND conducts, and this pull turns gate_n high so out falls. Long (100 um) so that its current, drawn only in test mode while out is high, stays under a microamp (0.24 to 0.63 uA from 2.4 to 3.6 V, ss to ff), and the stack wins it at a 1.08 V VDDC} 420 40 0 0 0.2 0.2 {}
