v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply detector} -200 -500 0 0 0.5 0.5 {}
T {M1-M3: 3 x 1/2.5 diode stack,
Vsg about 1.0 V at 0.28 uA} -260 -250 0 1 0.2 0.2 {}
T {M4: minimum switch, shorts M1 once valid,
so the stack widens by 3/2 (hysteresis)} 180 -360 0 0 0.2 0.2 {}
T {R1: 4.0 Mohm, 0.28 uA at the trip,
0.56 uA at 3.3 V} 40 -110 0 0 0.2 0.2 {}
T {M5-M7: copy of M1-M3, 1:1 load
before release, 2:3 after} 400 -300 0 0 0.2 0.2 {}
T {M8-M9: 2 x 0.5/10 near their zero-TC current
at 0.28 uA, so the trip (Vsg + Vgs) is 2.1 V at tt} 400 -80 0 0 0.2 0.2 {}
T {M10-M11: L = 1 um limits crowbar
while low_rail slews, drives 20 fF} 510 -260 0 0 0.2 0.2 {}
T {M12-M13: same inverter,
drives only the M4 gate} 710 -20 0 0 0.2 0.2 {}
N 20 -330 140 -330 {lab=VDD}
N 20 -300 40 -300 {lab=VDD}
N 20 -240 40 -240 {lab=VDD}
N 20 -180 40 -180 {lab=VDD}
N -20 -300 -20 -240 {lab=bias}
N -20 -240 -20 -180 {lab=bias}
N -20 -180 -20 -150 {lab=bias}
N -20 -150 20 -150 {lab=bias}
N 20 -150 20 -120 {lab=bias}
N 20 -270 140 -270 {lab=stack1}
N 140 -300 160 -300 {lab=VDD}
N 280 -300 280 -240 {lab=bias}
N 280 -240 280 -180 {lab=bias}
N 320 -300 340 -300 {lab=VDD}
N 320 -240 340 -240 {lab=VDD}
N 320 -180 340 -180 {lab=VDD}
N 320 -150 320 -120 {lab=low_rail}
N 320 -150 360 -150 {lab=low_rail}
N 280 -90 280 -30 {lab=bias}
N 320 -90 340 -90 {lab=VSS}
N 320 -30 340 -30 {lab=VSS}
N 530 -150 530 -120 {lab=low_rail}
N 530 -120 530 -90 {lab=low_rail}
N 570 -120 610 -120 {lab=valid}
N 570 -150 590 -150 {lab=VDD}
N 570 -90 590 -90 {lab=VSS}
N 730 -150 730 -120 {lab=valid}
N 730 -120 730 -90 {lab=valid}
N 770 -120 810 -120 {lab=valid_n}
N 770 -150 790 -150 {lab=VDD}
N 770 -90 790 -90 {lab=VSS}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {opin.sym} -200 -340 0 0 {name=p3 lab=valid}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=M2 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=M3 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -300 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -90 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=76 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M5 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -240 0 0 {name=M6 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -180 0 0 {name=M7 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -90 0 0 {name=M8 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -30 0 0 {name=M9 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -150 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -90 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -150 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -90 0 0 {name=M13 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -300 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -240 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -180 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -60 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -300 0 0 {name=l7 sig_type=std_logic lab=valid_n}
C {lab_pin.sym} 160 -300 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} 320 -330 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -300 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -240 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -180 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -150 2 0 {name=l14 sig_type=std_logic lab=low_rail}
C {lab_pin.sym} 280 -90 0 0 {name=l15 sig_type=std_logic lab=bias}
C {lab_pin.sym} 320 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -90 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -30 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 -120 0 0 {name=l19 sig_type=std_logic lab=low_rail}
C {lab_pin.sym} 570 -180 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 -60 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 -150 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 -90 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 610 -120 2 0 {name=l24 sig_type=std_logic lab=valid}
C {lab_pin.sym} 730 -120 0 0 {name=l25 sig_type=std_logic lab=valid}
C {lab_pin.sym} 770 -180 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -60 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 790 -150 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 790 -90 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 -120 2 0 {name=l30 sig_type=std_logic lab=valid_n}
C {lab_pin.sym} 140 -270 2 0 {name=l31 sig_type=std_logic lab=stack1}
