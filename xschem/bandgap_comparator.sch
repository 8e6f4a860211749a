v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bandgap comparator core} 0 -560 0 0 0.4 0.4 {}
T {out rises when base exceeds VB* (about 1.03 V), where Q2's current overtakes Q1's} 0 -520 0 0 0.25 0.25 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=base}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=casc}
C {opin.sym} -300 -280 0 0 {name=p5 lab=out}

C {sg13g2_pr/rppd.sym} 100 -380 0 0 {name=RS2[21:0] w=1e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -410 0 0 {name=l1 lab=VDD,rs2_[20:0]}
C {lab_pin.sym} 100 -350 0 0 {name=l2 lab=rs2_[20:0],s2}
T {22 units, 66k: 0.2 V of degeneration at 3 uA holds mirror error under 0.4 %} 120 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -380 0 0 {name=RS1[21:0] w=1e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -410 0 0 {name=l3 lab=VDD,rs1_[20:0]}
C {lab_pin.sym} 500 -350 0 0 {name=l4 lab=rs1_[20:0],s1}
T {equal to RS2} 520 -400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 80 -280 0 0 {name=MP2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -310 0 0 {name=l5 lab=s2}
C {lab_pin.sym} 60 -280 0 0 {name=l6 lab=d2}
C {lab_pin.sym} 100 -250 0 0 {name=l7 lab=d2}
C {lab_pin.sym} 100 -280 2 0 {name=l8 lab=VDD}
T {mirror input: 64 um2 of gate for matching, W/L 4 keeps Vsg near Vth} 120 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -280 0 0 {name=MP1 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -310 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 460 -280 0 0 {name=l10 lab=d2}
C {lab_pin.sym} 500 -250 0 0 {name=l11 lab=out}
C {lab_pin.sym} 500 -280 2 0 {name=l12 lab=VDD}
T {equal to MP2} 520 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 80 -160 0 0 {name=MC2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -190 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 60 -160 0 0 {name=l14 lab=casc}
C {lab_pin.sym} 100 -130 0 0 {name=l15 lab=c2}
C {lab_pin.sym} 100 -160 2 0 {name=l16 lab=VSS}
T {cascode: W/L 8 keeps Vgs low so the collector stays near the base when slow and cold} 120 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -160 0 0 {name=MC1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -190 0 0 {name=l17 lab=out}
C {lab_pin.sym} 460 -160 0 0 {name=l18 lab=casc}
C {lab_pin.sym} 500 -130 0 0 {name=l19 lab=c1}
C {lab_pin.sym} 500 -160 2 0 {name=l20 lab=VSS}
T {equal to MC2} 520 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -160 0 0 {name=MCL l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -190 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 660 -160 0 0 {name=l34 lab=casc}
C {lab_pin.sym} 700 -130 0 0 {name=l35 lab=out}
C {lab_pin.sym} 700 -160 2 0 {name=l36 lab=VSS}
T {out clamp: a quarter of MC1's W/L, so it holds out just under c1 and Q1 never saturates in lockout} 720 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 80 -40 0 0 {name=Q2[31:0] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 100 -70 0 0 {name=l21 lab=c2}
C {lab_pin.sym} 60 -40 0 0 {name=l22 lab=base}
C {lab_pin.sym} 100 -10 0 0 {name=l23 lab=e}
C {lab_pin.sym} 100 -40 2 0 {name=l24 lab=VSS}
T {32 single units, each its own mismatch draw. Self-heating is off: at 30 nA a unit warms by far under 1 mK, and the thermal node stalls the solver at low current.} 120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 -40 0 0 {name=Q1[127:0] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 500 -70 0 0 {name=l25 lab=c1}
C {lab_pin.sym} 460 -40 0 0 {name=l26 lab=base}
C {lab_pin.sym} 500 -10 0 0 {name=l27 lab=e1}
C {lab_pin.sym} 500 -40 2 0 {name=l28 lab=VSS}
T {4:1 area ratio against Q2, 128 single units} 520 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 500 60 0 0 {name=R1[15:0] w=1e-6 l=2.875e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 30 0 0 {name=l29 lab=e1,r1_[14:0]}
C {lab_pin.sym} 500 90 0 0 {name=l30 lab=r1_[14:0],e}
T {16 units, 12k: VT ln4 across it sets 3 uA a branch at balance, fast enough to decide near balance} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 160 0 0 {name=R2[92:0] w=1e-6 l=2.875e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 130 0 0 {name=l31 lab=e,r2_[91:0]}
C {lab_pin.sym} 300 190 0 0 {name=l32 lab=r2_[91:0],VSS}
T {93 units, R2/R1 = 5.81 for the flattest trip over -40 to 125 C at the three corners, base current included} 320 140 0 0 0.2 0.2 {}
