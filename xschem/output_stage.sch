v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage} -400 -520 0 0 0.5 0.5 {}
T {bias and default sink} 140 -420 0 0 0.3 0.3 {}
T {first gain stage} 540 -420 0 0 0.3 0.3 {}
T {Schmitt inverter} 940 -420 0 0 0.3 0.3 {}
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
l=20u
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
T {five in series, 0.5u/100u in all: a few nA, because the core gives only 1.7 nA per mV of base} 140 350 0 0 0.2 0.2 {}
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
T {near minimum, drives four gates} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MP3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 1 {name=l21 sig_type=std_logic lab=decision}
C {lab_pin.sym} 980 300 0 0 {name=l22 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1020 270 0 1 {name=l23 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 1020 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {near minimum, drives four gates} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MP4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l26 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1020 570 0 1 {name=l27 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 1020 600 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {near minimum, sets the window on sense} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1420 30 0 1 {name=l31 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {near minimum, drives four gates} 1340 50 0 0 0.2 0.2 {}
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
T {near minimum, drives four gates} 1340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MN4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 570 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 600 0 0 {name=l38 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1420 630 0 1 {name=l39 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 1420 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {near minimum, sets the window on sense} 1340 650 0 0 0.2 0.2 {}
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
T {drives the rst_n buffer and the slow hyst_n driver in ns} 2140 50 0 0 0.2 0.2 {}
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
T {drives the rst_n buffer and the slow hyst_n driver in ns} 2140 650 0 0 0.2 0.2 {}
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
T {slow hyst_n driver} 4140 -420 0 0 0.3 0.3 {}
T {The hysteresis switch is driven at about 0.1 uA, so the base moves over a microsecond or more. A fast step at the base makes Q2 drop ahead of the slow mirror, and cmp then swings briefly the wrong way.} 4140 -380 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 0 0 0 {name=MPS2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 1 {name=l_MPS2_s lab=VDD}
C {lab_pin.sym} 4980 0 0 0 {name=l_MPS2_g lab=slow_bias}
C {lab_pin.sym} 5020 30 0 1 {name=l_MPS2_d lab=starve_p}
C {lab_pin.sym} 5020 0 0 1 {name=l_MPS2_b lab=VDD}
T {limits the rising edge to about 0.1 uA} 4940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 300 0 0 {name=MPL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 270 0 1 {name=l_MPL2_s lab=starve_p}
C {lab_pin.sym} 4980 300 0 0 {name=l_MPL2_g lab=lock_n}
C {lab_pin.sym} 5020 330 0 1 {name=l_MPL2_d lab=hyst_n}
C {lab_pin.sym} 5020 300 0 1 {name=l_MPL2_b lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 5000 600 0 0 {name=MNL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 570 0 1 {name=l_MNL2_d lab=hyst_n}
C {lab_pin.sym} 4980 600 0 0 {name=l_MNL2_g lab=lock_n}
C {lab_pin.sym} 5020 630 0 1 {name=l_MNL2_s lab=starve_n}
C {lab_pin.sym} 5020 600 0 1 {name=l_MNL2_b lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 5000 900 0 0 {name=MNS2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 870 0 1 {name=l_MNS2_d lab=starve_n}
C {lab_pin.sym} 4980 900 0 0 {name=l_MNS2_g lab=bias}
C {lab_pin.sym} 5020 930 0 1 {name=l_MNS2_s lab=VSS}
C {lab_pin.sym} 5020 900 0 1 {name=l_MNS2_b lab=VSS}
T {limits the falling edge to about 0.1 uA} 4940 950 0 0 0.2 0.2 {}
T {cmp window} 540 700 0 0 0.3 0.3 {}
T {While released the first stage sinks about three times more, so cmp must fall a few hundred mV further to lock. That window absorbs the ripple and the core's short wrong-way swing after each hysteresis step.} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MN1W l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l_MN1W_d lab=sense}
C {lab_pin.sym} 580 900 0 0 {name=l_MN1W_g lab=bias}
C {lab_pin.sym} 620 930 0 1 {name=l_MN1W_s lab=window}
C {lab_pin.sym} 620 900 0 1 {name=l_MN1W_b lab=VSS}
T {window sink, W/L about 3 of MN1} 540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MN1E l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l_MN1E_d lab=window}
C {lab_pin.sym} 580 1200 0 0 {name=l_MN1E_g lab=decision}
C {lab_pin.sym} 620 1230 0 1 {name=l_MN1E_s lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l_MN1E_b lab=VSS}
T {enabled while released} 540 1250 0 0 0.2 0.2 {}
