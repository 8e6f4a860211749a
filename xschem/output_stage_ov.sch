v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage of the overvoltage channel} -400 -520 0 0 0.5 0.5 {}
T {bias and default sink} 140 -420 0 0 0.3 0.3 {}
T {first gain stage} 540 -420 0 0 0.3 0.3 {}
T {stacked inverter} 940 -420 0 0 0.3 0.3 {}
T {force_hv inverter} 1740 -420 0 0 0.3 0.3 {}
T {lock NAND} 2140 -420 0 0 0.3 0.3 {}
T {rst_n buffer and pull-down} 2940 -420 0 0 0.3 0.3 {}
T {flag_hv AND} 3340 -420 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=cmp}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=valid}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=force_hv}
C {opin.sym} -300 -100 0 0 {name=p6 lab=hyst_n}
C {opin.sym} -300 -60 0 0 {name=p7 lab=rst_n}
C {opin.sym} -300 -20 0 0 {name=p8 lab=flag_hv}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNB
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=bias}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {diode for 0.70 uA, L = 1u so that its copies track} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MNS[4:0]
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l5 sig_type=std_logic lab=cmp,sink1,sink2,sink3,sink4}
C {lab_pin.sym} 180 300 0 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 330 0 1 {name=l7 sig_type=std_logic lab=sink1,sink2,sink3,sink4,VSS}
C {lab_pin.sym} 220 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {five in series, 0.5u/10u in all: 24 to 35 nA over the corners, ten times the 3.25 nA that a dead core's mirror sends into cmp at fast_hot} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MN1
l=1.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 1 {name=l9 sig_type=std_logic lab=sense}
C {lab_pin.sym} 180 600 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 630 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W/L 1/3 of MNB, 0.4 uA at full Vds, sets the cmp threshold} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {2 fF on cmp, trips 0.6 to 0.9 V below VDD} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MPU
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 330 0 1 {name=l200 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 300 0 0 {name=l201 sig_type=std_logic lab=valid}
C {lab_pin.sym} 620 270 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 300 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {holds sense at the rail while valid is low, so that raw rests in its lockout state through a power-up} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=l17 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {near minimum: raw only drives the latch's transmission gate} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MP3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 1 {name=l21 sig_type=std_logic lab=raw}
C {lab_pin.sym} 980 300 0 0 {name=l22 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1020 270 0 1 {name=l23 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 1020 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {near minimum: raw only drives the latch's transmission gate} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=raw}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1420 30 0 1 {name=l31 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {near minimum: raw only drives the latch's transmission gate} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 1 {name=l33 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 1380 300 0 0 {name=l34 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1420 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {near minimum: raw only drives the latch's transmission gate} 1340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 1 {name=l41 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 1780 0 0 0 {name=l42 sig_type=std_logic lab=force_hv}
C {lab_pin.sym} 1820 -30 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {near minimum, drives two gates} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MN5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 270 0 1 {name=l45 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 1780 300 0 0 {name=l46 sig_type=std_logic lab=force_hv}
C {lab_pin.sym} 1820 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {near minimum, drives two gates} 1740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MP6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 30 0 1 {name=l49 sig_type=std_logic lab=lock}
C {lab_pin.sym} 2180 0 0 0 {name=l50 sig_type=std_logic lab=decision}
C {lab_pin.sym} 2220 -30 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {drives the rst_n buffer, the hysteresis driver and the hold timer in ns} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 300 0 0 {name=MP7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 330 0 1 {name=l53 sig_type=std_logic lab=lock}
C {lab_pin.sym} 2180 300 0 0 {name=l54 sig_type=std_logic lab=valid}
C {lab_pin.sym} 2220 270 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 300 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {same, and holds lock at VDD while valid is low} 2140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 600 0 0 {name=MP8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 630 0 1 {name=l57 sig_type=std_logic lab=lock}
C {lab_pin.sym} 2180 600 0 0 {name=l58 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 2220 570 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {drives the rst_n buffer, the hysteresis driver and the hold timer in ns} 2140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MN6
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -30 0 1 {name=l61 sig_type=std_logic lab=lock}
C {lab_pin.sym} 2580 0 0 0 {name=l62 sig_type=std_logic lab=decision}
C {lab_pin.sym} 2620 30 0 1 {name=l63 sig_type=std_logic lab=nand_a}
C {lab_pin.sym} 2620 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {1.5u, three in series still switch lock in ns} 2540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 300 0 0 {name=MN7
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 270 0 1 {name=l65 sig_type=std_logic lab=nand_a}
C {lab_pin.sym} 2580 300 0 0 {name=l66 sig_type=std_logic lab=valid}
C {lab_pin.sym} 2620 330 0 1 {name=l67 sig_type=std_logic lab=nand_b}
C {lab_pin.sym} 2620 300 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {1.5u, three in series still switch lock in ns} 2540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 600 0 0 {name=MN8
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 570 0 1 {name=l69 sig_type=std_logic lab=nand_b}
C {lab_pin.sym} 2580 600 0 0 {name=l70 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 2620 630 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {1.5u, three in series still switch lock in ns} 2540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MP9
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 30 0 1 {name=l73 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 2980 0 0 0 {name=l74 sig_type=std_logic lab=lock}
C {lab_pin.sym} 3020 -30 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {matches MN9 into 1 pF} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 300 0 0 {name=MN9
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 270 0 1 {name=l77 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 2980 300 0 0 {name=l78 sig_type=std_logic lab=lock}
C {lab_pin.sym} 3020 330 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 300 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {1 pF to half rail in 3 ns at slow_cold} 2940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 0 0 0 {name=MP10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 30 0 1 {name=l81 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 3380 0 0 0 {name=l82 sig_type=std_logic lab=decision}
C {lab_pin.sym} 3420 -30 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {near minimum, drives two gates} 3340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 300 0 0 {name=MP11
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 330 0 1 {name=l85 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 3380 300 0 0 {name=l86 sig_type=std_logic lab=valid}
C {lab_pin.sym} 3420 270 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 300 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {near minimum, drives two gates} 3340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 600 0 0 {name=MN10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 570 0 1 {name=l89 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 3380 600 0 0 {name=l90 sig_type=std_logic lab=decision}
C {lab_pin.sym} 3420 630 0 1 {name=l91 sig_type=std_logic lab=nand_c}
C {lab_pin.sym} 3420 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {near minimum, drives two gates} 3340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 900 0 0 {name=MN11
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 870 0 1 {name=l93 sig_type=std_logic lab=nand_c}
C {lab_pin.sym} 3380 900 0 0 {name=l94 sig_type=std_logic lab=valid}
C {lab_pin.sym} 3420 930 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 900 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {near minimum, drives two gates} 3340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 0 0 0 {name=MP12
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3820 30 0 1 {name=l97 sig_type=std_logic lab=flag_hv}
C {lab_pin.sym} 3780 0 0 0 {name=l98 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 3820 -30 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {near minimum, drives one 10 fF gate} 3740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 300 0 0 {name=MN12
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 270 0 1 {name=l101 sig_type=std_logic lab=flag_hv}
C {lab_pin.sym} 3780 300 0 0 {name=l102 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 3820 330 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 300 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {near minimum, drives one 10 fF gate} 3740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=RB
w=0.5e-6
l=370e-6
model=rppd
body=VSS
spiceprefix=X
b=19
m=1
}
C {lab_pin.sym} 200 -330 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -270 0 1 {name=l106 sig_type=std_logic lab=bias}
T {3.76 Mohm, 0.7 uA of bias at 3.3 V} 140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=RPD
w=0.5e-6
l=370e-6
model=rppd
body=VSS
spiceprefix=X
b=19
m=1
}
C {lab_pin.sym} 3000 570 0 1 {name=l107 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 3000 630 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {3.76 Mohm, 0.88 uA when released, holds rst_n low at a dead rail} 2940 650 0 0 0.2 0.2 {}
T {hysteresis driver and decision hold} 4140 -420 0 0 0.3 0.3 {}
T {A step of the base makes Q2 answer ahead of the mirror, so cmp swings briefly the wrong way after every change of lock. The decision latch therefore holds until the delayed copy of lock agrees, about 0.8 us after a release and 1.5 us after a lockout, and it is cleared while valid is low.} 4140 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 0 {name=MNQ l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l_MNQ_d lab=slow_bias}
C {lab_pin.sym} 4180 0 0 0 {name=l_MNQ_g lab=bias}
C {lab_pin.sym} 4220 30 0 1 {name=l_MNQ_s lab=VSS}
C {lab_pin.sym} 4220 0 0 1 {name=l_MNQ_b lab=VSS}
T {copy of MNB at 1/8 W/L, about 0.1 uA} 4140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 300 0 0 {name=MPQ l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l_MPQ_s lab=VDD}
C {lab_pin.sym} 4180 300 0 0 {name=l_MPQ_g lab=slow_bias}
C {lab_pin.sym} 4220 330 0 1 {name=l_MPQ_d lab=slow_bias}
C {lab_pin.sym} 4220 300 0 1 {name=l_MPQ_b lab=VDD}
T {PMOS reference for the starved pull-up} 4140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 0 0 0 {name=MPL1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=l_MPL1_s lab=VDD}
C {lab_pin.sym} 4580 0 0 0 {name=l_MPL1_g lab=lock}
C {lab_pin.sym} 4620 30 0 1 {name=l_MPL1_d lab=lock_n}
C {lab_pin.sym} 4620 0 0 1 {name=l_MPL1_b lab=VDD}
T {minimum inverter} 4540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 300 0 0 {name=MNL1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 270 0 1 {name=l_MNL1_d lab=lock_n}
C {lab_pin.sym} 4580 300 0 0 {name=l_MNL1_g lab=lock}
C {lab_pin.sym} 4620 330 0 1 {name=l_MNL1_s lab=VSS}
C {lab_pin.sym} 4620 300 0 1 {name=l_MNL1_b lab=VSS}
T {minimum inverter} 4540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 0 0 0 {name=MPS2 l=1u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 1 {name=l_MPS2_s lab=VDD}
C {lab_pin.sym} 4980 0 0 0 {name=l_MPS2_g lab=slow_bias}
C {lab_pin.sym} 5020 30 0 1 {name=l_MPS2_d lab=starve_p}
C {lab_pin.sym} 5020 0 0 1 {name=l_MPS2_b lab=VDD}
T {0.4u wide, so the timer's charge reaches the stacked inverter's threshold about 0.6 us after a release at tt} 4940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 300 0 0 {name=MPL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 270 0 1 {name=l_MPL2_s lab=hstarve_p}
C {lab_pin.sym} 4980 300 0 0 {name=l_MPL2_g lab=lock_n}
C {lab_pin.sym} 5020 330 0 1 {name=l_MPL2_d lab=hyst_n}
C {lab_pin.sym} 5020 300 0 1 {name=l_MPL2_b lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 5000 600 0 0 {name=MNL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 570 0 1 {name=l_MNL2_d lab=hyst_n}
C {lab_pin.sym} 4980 600 0 0 {name=l_MNL2_g lab=lock_n}
C {lab_pin.sym} 5020 630 0 1 {name=l_MNL2_s lab=hstarve_n}
C {lab_pin.sym} 5020 600 0 1 {name=l_MNL2_b lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 5000 900 0 0 {name=MNS2 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 870 0 1 {name=l_MNS2_d lab=starve_n}
C {lab_pin.sym} 4980 900 0 0 {name=l_MNS2_g lab=bias}
C {lab_pin.sym} 5020 930 0 1 {name=l_MNS2_s lab=VSS}
C {lab_pin.sym} 5020 900 0 1 {name=l_MNS2_b lab=VSS}
T {twice the lockout stage's width, so the hold after ov falls is shorter: ov rose 1.04 us after cmp returned 0.22 us after a fall, against 2.54 us, at slow_cold (block run), so a rail back above the rising overvoltage trip is reported within 2 us} 4940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 0 0 0 {name=MPS3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l_MPS3_s lab=VDD}
C {lab_pin.sym} 5380 0 0 0 {name=l_MPS3_g lab=slow_bias}
C {lab_pin.sym} 5420 30 0 1 {name=l_MPS3_d lab=hstarve_p}
C {lab_pin.sym} 5420 0 0 1 {name=l_MPS3_b lab=VDD}
T {about 0.1 uA, so the base moves over a few tenths of a microsecond inside the hold, because a faster switch edge stopped the solver at the HBTs} 5340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 300 0 0 {name=MNS3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 270 0 1 {name=l_MNS3_d lab=hstarve_n}
C {lab_pin.sym} 5380 300 0 0 {name=l_MNS3_g lab=bias}
C {lab_pin.sym} 5420 330 0 1 {name=l_MNS3_s lab=VSS}
C {lab_pin.sym} 5420 300 0 1 {name=l_MNS3_b lab=VSS}
T {about 0.1 uA} 5340 350 0 0 0.2 0.2 {}
T {valid inverter} 5740 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 0 0 0 {name=MPV l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -30 0 1 {name=l_MPV_s lab=VDD}
C {lab_pin.sym} 5780 0 0 0 {name=l_MPV_g lab=valid}
C {lab_pin.sym} 5820 30 0 1 {name=l_MPV_d lab=valid_n}
C {lab_pin.sym} 5820 0 0 1 {name=l_MPV_b lab=VDD}
T {minimum inverter} 5740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 300 0 0 {name=MNV l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 270 0 1 {name=l_MNV_d lab=valid_n}
C {lab_pin.sym} 5780 300 0 0 {name=l_MNV_g lab=valid}
C {lab_pin.sym} 5820 330 0 1 {name=l_MNV_s lab=VSS}
C {lab_pin.sym} 5820 300 0 1 {name=l_MNV_b lab=VSS}
T {decision latch} 6140 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 0 0 0 {name=MPT l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 1 {name=l_MPT_s lab=raw}
C {lab_pin.sym} 6180 0 0 0 {name=l_MPT_g lab=hold}
C {lab_pin.sym} 6220 30 0 1 {name=l_MPT_d lab=held}
C {lab_pin.sym} 6220 0 0 1 {name=l_MPT_b lab=VDD}
T {pass gate, open while settled and valid} 6140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 300 0 0 {name=MNT l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 270 0 1 {name=l_MNT_d lab=held}
C {lab_pin.sym} 6180 300 0 0 {name=l_MNT_g lab=open}
C {lab_pin.sym} 6220 330 0 1 {name=l_MNT_s lab=raw}
C {lab_pin.sym} 6220 300 0 1 {name=l_MNT_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 0 0 0 {name=MPH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 -30 0 1 {name=l_MPH1_s lab=VDD}
C {lab_pin.sym} 6580 0 0 0 {name=l_MPH1_g lab=held}
C {lab_pin.sym} 6620 30 0 1 {name=l_MPH1_d lab=held_n}
C {lab_pin.sym} 6620 0 0 1 {name=l_MPH1_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 300 0 0 {name=MNH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 270 0 1 {name=l_MNH1_d lab=held_n}
C {lab_pin.sym} 6580 300 0 0 {name=l_MNH1_g lab=held}
C {lab_pin.sym} 6620 330 0 1 {name=l_MNH1_s lab=VSS}
C {lab_pin.sym} 6620 300 0 1 {name=l_MNH1_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 0 0 0 {name=MPK l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 1 {name=l_MPK_s lab=VDD}
C {lab_pin.sym} 6980 0 0 0 {name=l_MPK_g lab=held_n}
C {lab_pin.sym} 7020 30 0 1 {name=l_MPK_d lab=held}
C {lab_pin.sym} 7020 0 0 1 {name=l_MPK_b lab=VDD}
T {weak keeper, the pass gate and the clear both overdrive it} 6940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 300 0 0 {name=MNK l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 270 0 1 {name=l_MNK_d lab=held}
C {lab_pin.sym} 6980 300 0 0 {name=l_MNK_g lab=held_n}
C {lab_pin.sym} 7020 330 0 1 {name=l_MNK_s lab=VSS}
C {lab_pin.sym} 7020 300 0 1 {name=l_MNK_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 600 0 0 {name=MNC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 570 0 1 {name=l_MNC_d lab=held}
C {lab_pin.sym} 6980 600 0 0 {name=l_MNC_g lab=valid_n}
C {lab_pin.sym} 7020 630 0 1 {name=l_MNC_s lab=VSS}
C {lab_pin.sym} 7020 600 0 1 {name=l_MNC_b lab=VSS}
T {clears the decision to lockout while valid is low} 6940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7400 0 0 0 {name=MPH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 -30 0 1 {name=l_MPH2_s lab=VDD}
C {lab_pin.sym} 7380 0 0 0 {name=l_MPH2_g lab=held_n}
C {lab_pin.sym} 7420 30 0 1 {name=l_MPH2_d lab=decision}
C {lab_pin.sym} 7420 0 0 1 {name=l_MPH2_b lab=VDD}
T {drives the lock and flag gates} 7340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 300 0 0 {name=MNH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 270 0 1 {name=l_MNH2_d lab=decision}
C {lab_pin.sym} 7380 300 0 0 {name=l_MNH2_g lab=held_n}
C {lab_pin.sym} 7420 330 0 1 {name=l_MNH2_s lab=VSS}
C {lab_pin.sym} 7420 300 0 1 {name=l_MNH2_b lab=VSS}
T {hold timer} 7740 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7800 0 0 0 {name=MPD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 -30 0 1 {name=l_MPD_s lab=starve_p}
C {lab_pin.sym} 7780 0 0 0 {name=l_MPD_g lab=lock}
C {lab_pin.sym} 7820 30 0 1 {name=l_MPD_d lab=late_n}
C {lab_pin.sym} 7820 0 0 1 {name=l_MPD_b lab=VDD}
T {starved inverter into CT} 7740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 300 0 0 {name=MND l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 270 0 1 {name=l_MND_d lab=late_n}
C {lab_pin.sym} 7780 300 0 0 {name=l_MND_g lab=lock}
C {lab_pin.sym} 7820 330 0 1 {name=l_MND_s lab=starve_n}
C {lab_pin.sym} 7820 300 0 1 {name=l_MND_b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7800 600 0 0 {name=CT model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7800 570 0 1 {name=l_CT_p lab=late_n}
C {lab_pin.sym} 7800 630 0 1 {name=l_CT_m lab=VSS}
T {about 30 fF, so the timer swings past the inverter's threshold in about 0.5 us} 7740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8200 0 0 0 {name=MP13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8220 -30 0 1 {name=l_MP13_s lab=VDD}
C {lab_pin.sym} 8180 0 0 0 {name=l_MP13_g lab=late_n}
C {lab_pin.sym} 8220 30 0 1 {name=l_MP13_d lab=late_p}
C {lab_pin.sym} 8220 0 0 1 {name=l_MP13_b lab=VDD}
T {stacked inverter, which turns the slow edge of late_n into one edge} 8140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8200 300 0 0 {name=MP14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8220 270 0 1 {name=l_MP14_s lab=late_p}
C {lab_pin.sym} 8180 300 0 0 {name=l_MP14_g lab=late_n}
C {lab_pin.sym} 8220 330 0 1 {name=l_MP14_d lab=late}
C {lab_pin.sym} 8220 300 0 1 {name=l_MP14_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 8600 0 0 0 {name=MN14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8620 -30 0 1 {name=l_MN14_d lab=late}
C {lab_pin.sym} 8580 0 0 0 {name=l_MN14_g lab=late_n}
C {lab_pin.sym} 8620 30 0 1 {name=l_MN14_s lab=late_q}
C {lab_pin.sym} 8620 0 0 1 {name=l_MN14_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8600 300 0 0 {name=MN13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8620 270 0 1 {name=l_MN13_d lab=late_q}
C {lab_pin.sym} 8580 300 0 0 {name=l_MN13_g lab=late_n}
C {lab_pin.sym} 8620 330 0 1 {name=l_MN13_s lab=VSS}
C {lab_pin.sym} 8620 300 0 1 {name=l_MN13_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 9000 0 0 0 {name=MP16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=l_MP16_s lab=VDD}
C {lab_pin.sym} 8980 0 0 0 {name=l_MP16_g lab=late}
C {lab_pin.sym} 9020 30 0 1 {name=l_MP16_d lab=late_b}
C {lab_pin.sym} 9020 0 0 1 {name=l_MP16_b lab=VDD}
T {minimum inverter} 8940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9000 300 0 0 {name=MN16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 270 0 1 {name=l_MN16_d lab=late_b}
C {lab_pin.sym} 8980 300 0 0 {name=l_MN16_g lab=late}
C {lab_pin.sym} 9020 330 0 1 {name=l_MN16_s lab=VSS}
C {lab_pin.sym} 9020 300 0 1 {name=l_MN16_b lab=VSS}
T {settled = lock XNOR late} 9340 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9400 0 0 0 {name=MPA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 -30 0 1 {name=l_MPA1_s lab=VDD}
C {lab_pin.sym} 9380 0 0 0 {name=l_MPA1_g lab=lock}
C {lab_pin.sym} 9420 30 0 1 {name=l_MPA1_d lab=aoi_p}
C {lab_pin.sym} 9420 0 0 1 {name=l_MPA1_b lab=VDD}
T {AOI22 of lock.late_b and lock_n.late} 9340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9400 300 0 0 {name=MPA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 270 0 1 {name=l_MPA2_s lab=VDD}
C {lab_pin.sym} 9380 300 0 0 {name=l_MPA2_g lab=late_b}
C {lab_pin.sym} 9420 330 0 1 {name=l_MPA2_d lab=aoi_p}
C {lab_pin.sym} 9420 300 0 1 {name=l_MPA2_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 9400 600 0 0 {name=MPA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 570 0 1 {name=l_MPA3_s lab=aoi_p}
C {lab_pin.sym} 9380 600 0 0 {name=l_MPA3_g lab=lock_n}
C {lab_pin.sym} 9420 630 0 1 {name=l_MPA3_d lab=settled}
C {lab_pin.sym} 9420 600 0 1 {name=l_MPA3_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 9400 900 0 0 {name=MPA4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 870 0 1 {name=l_MPA4_s lab=aoi_p}
C {lab_pin.sym} 9380 900 0 0 {name=l_MPA4_g lab=late}
C {lab_pin.sym} 9420 930 0 1 {name=l_MPA4_d lab=settled}
C {lab_pin.sym} 9420 900 0 1 {name=l_MPA4_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 0 0 0 {name=MNA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 -30 0 1 {name=l_MNA1_d lab=settled}
C {lab_pin.sym} 9780 0 0 0 {name=l_MNA1_g lab=lock}
C {lab_pin.sym} 9820 30 0 1 {name=l_MNA1_s lab=aoi_a}
C {lab_pin.sym} 9820 0 0 1 {name=l_MNA1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 300 0 0 {name=MNA2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 270 0 1 {name=l_MNA2_d lab=aoi_a}
C {lab_pin.sym} 9780 300 0 0 {name=l_MNA2_g lab=late_b}
C {lab_pin.sym} 9820 330 0 1 {name=l_MNA2_s lab=VSS}
C {lab_pin.sym} 9820 300 0 1 {name=l_MNA2_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 600 0 0 {name=MNA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 570 0 1 {name=l_MNA3_d lab=settled}
C {lab_pin.sym} 9780 600 0 0 {name=l_MNA3_g lab=lock_n}
C {lab_pin.sym} 9820 630 0 1 {name=l_MNA3_s lab=aoi_b}
C {lab_pin.sym} 9820 600 0 1 {name=l_MNA3_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 900 0 0 {name=MNA4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 870 0 1 {name=l_MNA4_d lab=aoi_b}
C {lab_pin.sym} 9780 900 0 0 {name=l_MNA4_g lab=late}
C {lab_pin.sym} 9820 930 0 1 {name=l_MNA4_s lab=VSS}
C {lab_pin.sym} 9820 900 0 1 {name=l_MNA4_b lab=VSS}
T {latch enable} 10140 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10200 0 0 0 {name=MPE1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10220 -30 0 1 {name=l_MPE1_s lab=VDD}
C {lab_pin.sym} 10180 0 0 0 {name=l_MPE1_g lab=settled}
C {lab_pin.sym} 10220 30 0 1 {name=l_MPE1_d lab=hold}
C {lab_pin.sym} 10220 0 0 1 {name=l_MPE1_b lab=VDD}
T {NAND of settled and valid} 10140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10200 300 0 0 {name=MPE2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10220 270 0 1 {name=l_MPE2_s lab=VDD}
C {lab_pin.sym} 10180 300 0 0 {name=l_MPE2_g lab=valid}
C {lab_pin.sym} 10220 330 0 1 {name=l_MPE2_d lab=hold}
C {lab_pin.sym} 10220 300 0 1 {name=l_MPE2_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 10200 600 0 0 {name=MNE1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10220 570 0 1 {name=l_MNE1_d lab=hold}
C {lab_pin.sym} 10180 600 0 0 {name=l_MNE1_g lab=settled}
C {lab_pin.sym} 10220 630 0 1 {name=l_MNE1_s lab=enable_a}
C {lab_pin.sym} 10220 600 0 1 {name=l_MNE1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 10200 900 0 0 {name=MNE2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10220 870 0 1 {name=l_MNE2_d lab=enable_a}
C {lab_pin.sym} 10180 900 0 0 {name=l_MNE2_g lab=valid}
C {lab_pin.sym} 10220 930 0 1 {name=l_MNE2_s lab=VSS}
C {lab_pin.sym} 10220 900 0 1 {name=l_MNE2_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 10600 0 0 0 {name=MPE3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10620 -30 0 1 {name=l_MPE3_s lab=VDD}
C {lab_pin.sym} 10580 0 0 0 {name=l_MPE3_g lab=hold}
C {lab_pin.sym} 10620 30 0 1 {name=l_MPE3_d lab=open}
C {lab_pin.sym} 10620 0 0 1 {name=l_MPE3_b lab=VDD}
T {minimum inverter} 10540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10600 300 0 0 {name=MNE3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10620 270 0 1 {name=l_MNE3_d lab=open}
C {lab_pin.sym} 10580 300 0 0 {name=l_MNE3_g lab=hold}
C {lab_pin.sym} 10620 330 0 1 {name=l_MNE3_s lab=VSS}
C {lab_pin.sym} 10620 300 0 1 {name=l_MNE3_b lab=VSS}
