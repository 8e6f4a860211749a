v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail to core level shifter} 0 -360 0 0 0.4 0.4 {}
T {Two inverters on VDDC. Thick-oxide gates take the full rail, and a rail-high input keeps the first PMOS off.} 0 -320 0 0 0.25 0.25 {}
C {iopin.sym} -300 -280 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=in}
C {opin.sym} -300 -120 0 0 {name=p4 lab=out}

C {sg13g2_pr/sg13_hv_pmos.sym} 80 -200 0 0 {name=MP[1:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l1 lab=VDDC}
C {lab_pin.sym} 60 -200 0 0 {name=l2 lab=in,in_n}
C {lab_pin.sym} 100 -170 0 0 {name=l3 lab=in_n,out}
C {lab_pin.sym} 100 -200 2 0 {name=l4 lab=VDDC}
T {wide enough to drive a kit buffer from a 1.08 V core when slow and cold} 120 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -100 0 0 {name=MN[1:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l5 lab=in_n,out}
C {lab_pin.sym} 60 -100 0 0 {name=l6 lab=in,in_n}
C {lab_pin.sym} 100 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 100 -100 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -100 0 0 {name=MNW[1:0] l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l9 lab=in_n,out}
C {lab_pin.sym} 460 -100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 500 -70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 500 -100 2 0 {name=l12 lab=VSS}
T {weak pulls from the rail: with VDDC absent both inverters are off, and a floating in_n stopped the solver; while VDDC is up one of in_n and out is high, so one pull always draws a static current from VDDC} 520 -120 0 0 0.2 0.2 {}
