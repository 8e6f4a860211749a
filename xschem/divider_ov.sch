v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Overvoltage trim and hysteresis divider} 0 -760 0 0 0.4 0.4 {}
T {A code bit of 1 leaves its segment in the string and raises the trip. Every switch sits at the top of the string, where its PMOS has nearly the full rail as Vsg.} 0 -720 0 0 0.25 0.25 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=trim0,trim1,trim2,trim3,trim4}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=scode_hv0,scode_hv1,scode_hv2,scode_hv3,scode_hv4}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=force_hv}
C {ipin.sym} -400 -440 0 0 {name=p6 lab=hyst_n}
C {ipin.sym} -400 -320 0 0 {name=p9 lab=ov_en}
C {opin.sym} -400 -400 0 0 {name=p7 lab=base}
C {opin.sym} -400 -360 0 0 {name=p8 lab=casc}

C {sg13g2_pr/rppd.sym} 100 -600 0 0 {name=RT4 w=1e-6 l=187.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -630 0 0 {name=l1 lab=nh}
C {lab_pin.sym} 100 -570 0 0 {name=l2 lab=n4}
T {48k, 16 LSB} 120 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -500 0 0 {name=RT3 w=1e-6 l=94.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -530 0 0 {name=l3 lab=n4}
C {lab_pin.sym} 100 -470 0 0 {name=l4 lab=n3}
T {24k, 8 LSB} 120 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=RT2 w=1e-6 l=47.61e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -430 0 0 {name=l5 lab=n3}
C {lab_pin.sym} 100 -370 0 0 {name=l6 lab=n2}
T {12k, 4 LSB} 120 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=RT1 w=1e-6 l=24.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 100 -270 0 0 {name=l8 lab=n1}
T {6k, 2 LSB} 120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RT0 w=1e-6 l=12.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 100 -170 0 0 {name=l10 lab=n0}
T {3.2k, 1 LSB of 12 mV at the rail. Each segment is 2^i LSB plus one closed switch (about 250 ohm), so every carry is one LSB} 120 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=RHALF w=1e-6 l=6.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 0 {name=l11 lab=n0}
C {lab_pin.sym} 100 -70 0 0 {name=l12 lab=nt}
T {1.7k, half LSB: shorted in mission and in the string during the search, so the code found sits half an LSB low and the trip read on a rippled 1 mV/us ramp centres on 3.50 V} 120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RH w=1e-6 l=100.74e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l13 lab=nsupply}
C {lab_pin.sym} 100 30 0 0 {name=l14 lab=nh}
T {26k, nine tenths of the lockout divider's RH: with 29k the overvoltage hysteresis read 126 to 149 mV on the rippled 1 mV/us ramp, 1 mV inside its limit at slow_cold. It is the top segment because its switch toggles in mission: the gate kick then lands on a node held by the rail and dies in ns.} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RTOP w=1e-6 l=999.40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l15 lab=nt}
C {lab_pin.sym} 100 130 0 0 {name=l16 lab=ncasc}
T {259k: the lockout string's 109k plus 0.580 of RBOT, which scales its code-16 ratio by 3.50/2.90. With the shorter RH, code 16 read 3.506 V at tt on the rippled ramp.} 120 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=RMID w=1e-6 l=1083.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l17 lab=ncasc}
C {lab_pin.sym} 100 230 0 0 {name=l18 lab=base}
T {as in the lockout string, so casc and base sit where the lockout core has them at its trip, casc near 0.61 of the rail} 120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 150 0 0 {name=RCASC w=1e-6 l=2000.00e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 120 0 0 {name=l_RCASC_p lab=ncasc}
C {lab_pin.sym} 250 180 0 0 {name=l_RCASC_m lab=casc}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=CC model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 1 {name=l_CC_p lab=casc}
C {lab_pin.sym} 400 180 0 1 {name=l_CC_m lab=VSS}
T {RCASC and CC filter casc off the string. CC is a quarter of the lockout divider's: this longer string settles base more slowly, and with the full CC it missed the 0.6 us settling row at every corner once drawn.} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=RBOT w=1e-6 l=1000.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 0 {name=l19 lab=base}
C {lab_pin.sym} 100 330 0 0 {name=l20 lab=VSS}
T {259k, about 4 uA through the string at the trip} 120 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 480 -600 0 0 {name=MS[4:0] l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -630 0 0 {name=l21 lab=nh,n4,n3,n2,n1}
C {lab_pin.sym} 460 -600 0 0 {name=l22 lab=sel[4:0]}
C {lab_pin.sym} 500 -570 0 0 {name=l23 lab=n4,n3,n2,n1,n0}
C {lab_pin.sym} 500 -600 2 0 {name=l24 lab=VDD}
T {code switches, W/L 44 keeps each under 0.3k so carries stay near one LSB} 520 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -460 0 0 {name=MSHALF l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -490 0 0 {name=l25 lab=n0}
C {lab_pin.sym} 460 -460 0 0 {name=l26 lab=force_hv}
C {lab_pin.sym} 500 -430 0 0 {name=l27 lab=nt}
C {lab_pin.sym} 500 -460 2 0 {name=l28 lab=VDD}
T {as a code switch} 520 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -340 0 0 {name=MSH l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -370 0 0 {name=l29 lab=nsupply}
C {lab_pin.sym} 460 -340 0 0 {name=l30 lab=hyst_n}
C {lab_pin.sym} 500 -310 0 0 {name=l31 lab=nh}
C {lab_pin.sym} 500 -340 2 0 {name=l32 lab=VDD}
T {hysteresis switch, closed while released} 520 -360 0 0 0.2 0.2 {}

T {code select: sel = force_hv ? scode_hv : trim} 800 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -640 0 0 {name=MFP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -670 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 860 -640 0 0 {name=l34 lab=force_hv}
C {lab_pin.sym} 900 -610 0 0 {name=l35 lab=force_n}
C {lab_pin.sym} 900 -640 2 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -540 0 0 {name=MFN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -570 0 0 {name=l37 lab=force_n}
C {lab_pin.sym} 860 -540 0 0 {name=l38 lab=force_hv}
C {lab_pin.sym} 900 -510 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 900 -540 2 0 {name=l40 lab=VSS}
T {minimum logic, static current is leakage only} 920 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -640 0 0 {name=MAP1[4:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -670 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1160 -640 0 0 {name=l42 lab=force_hv}
C {lab_pin.sym} 1200 -610 0 0 {name=l43 lab=pick_scode[4:0]}
C {lab_pin.sym} 1200 -640 2 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -640 0 0 {name=MAP2[4:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -670 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1360 -640 0 0 {name=l46 lab=scode_hv4,scode_hv3,scode_hv2,scode_hv1,scode_hv0}
C {lab_pin.sym} 1400 -610 0 0 {name=l47 lab=pick_scode[4:0]}
C {lab_pin.sym} 1400 -640 2 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -540 0 0 {name=MAN1[4:0] l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -570 0 0 {name=l49 lab=pick_scode[4:0]}
C {lab_pin.sym} 1160 -540 0 0 {name=l50 lab=force_hv}
C {lab_pin.sym} 1200 -510 0 0 {name=l51 lab=stack_scode[4:0]}
C {lab_pin.sym} 1200 -540 2 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -540 0 0 {name=MAN2[4:0] l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -570 0 0 {name=l53 lab=stack_scode[4:0]}
C {lab_pin.sym} 1360 -540 0 0 {name=l54 lab=scode_hv4,scode_hv3,scode_hv2,scode_hv1,scode_hv0}
C {lab_pin.sym} 1400 -510 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1400 -540 2 0 {name=l56 lab=VSS}
T {NAND of force_hv and scode_hv} 1420 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -400 0 0 {name=MBP1[4:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1160 -400 0 0 {name=l58 lab=force_n}
C {lab_pin.sym} 1200 -370 0 0 {name=l59 lab=pick_trim[4:0]}
C {lab_pin.sym} 1200 -400 2 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -400 0 0 {name=MBP2[4:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1360 -400 0 0 {name=l62 lab=trim4,trim3,trim2,trim1,trim0}
C {lab_pin.sym} 1400 -370 0 0 {name=l63 lab=pick_trim[4:0]}
C {lab_pin.sym} 1400 -400 2 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -300 0 0 {name=MBN1[4:0] l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l65 lab=pick_trim[4:0]}
C {lab_pin.sym} 1160 -300 0 0 {name=l66 lab=force_n}
C {lab_pin.sym} 1200 -270 0 0 {name=l67 lab=stack_trim[4:0]}
C {lab_pin.sym} 1200 -300 2 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -300 0 0 {name=MBN2[4:0] l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l69 lab=stack_trim[4:0]}
C {lab_pin.sym} 1360 -300 0 0 {name=l70 lab=trim4,trim3,trim2,trim1,trim0}
C {lab_pin.sym} 1400 -270 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1400 -300 2 0 {name=l72 lab=VSS}
T {NAND of force_n and trim} 1420 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -160 0 0 {name=MCP1[4:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -190 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1160 -160 0 0 {name=l74 lab=pick_scode[4:0]}
C {lab_pin.sym} 1200 -130 0 0 {name=l75 lab=sel[4:0]}
C {lab_pin.sym} 1200 -160 2 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -160 0 0 {name=MCP2[4:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -190 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1360 -160 0 0 {name=l78 lab=pick_trim[4:0]}
C {lab_pin.sym} 1400 -130 0 0 {name=l79 lab=sel[4:0]}
C {lab_pin.sym} 1400 -160 2 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -60 0 0 {name=MCN1[4:0] l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -90 0 0 {name=l81 lab=sel[4:0]}
C {lab_pin.sym} 1160 -60 0 0 {name=l82 lab=pick_scode[4:0]}
C {lab_pin.sym} 1200 -30 0 0 {name=l83 lab=stack_sel[4:0]}
C {lab_pin.sym} 1200 -60 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -60 0 0 {name=MCN2[4:0] l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -90 0 0 {name=l85 lab=stack_sel[4:0]}
C {lab_pin.sym} 1360 -60 0 0 {name=l86 lab=pick_trim[4:0]}
C {lab_pin.sym} 1400 -30 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1400 -60 2 0 {name=l88 lab=VSS}
T {NAND of the two picks drives the switch gate} 1420 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 480 -220 0 0 {name=MHEAD l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -250 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 460 -220 0 0 {name=l90 lab=ov_en_n}
C {lab_pin.sym} 500 -190 0 0 {name=l91 lab=nsupply}
C {lab_pin.sym} 500 -220 2 0 {name=l92 lab=VDD}
T {header, as a code switch: opens the string while ov_en is low, so base and casc fall to VSS and the core draws no current} 520 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -360 0 0 {name=MEP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -390 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 860 -360 0 0 {name=l94 lab=ov_en}
C {lab_pin.sym} 900 -330 0 0 {name=l95 lab=ov_en_n}
C {lab_pin.sym} 900 -360 2 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -260 0 0 {name=MEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -290 0 0 {name=l97 lab=ov_en_n}
C {lab_pin.sym} 860 -260 0 0 {name=l98 lab=ov_en}
C {lab_pin.sym} 900 -230 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 900 -260 2 0 {name=l100 lab=VSS}
T {ov_en inverter, as the force_hv inverter} 920 -380 0 0 0.2 0.2 {}
