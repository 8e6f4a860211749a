v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -110 130 -110 {}
L 4 130 -110 130 110 {}
L 4 130 110 -130 110 {}
L 4 -130 110 -130 -110 {}
L 4 -150 -80 -130 -80 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 -150 80 -130 80 {}
L 4 130 -40 150 -40 {}
L 4 130 0 150 0 {}
L 4 130 40 150 40 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VDD dir=inout}
B 5 -152.5 77.5 -147.5 82.5 {name=VSS dir=inout}
B 5 -152.5 -42.5 -147.5 -37.5 {name=cmp dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=valid dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=force_hv dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=hyst_n dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=rst_n dir=out}
B 5 147.5 37.5 152.5 42.5 {name=flag_hv dir=out}
T {VDD} -125 -90 0 0 0.2 0.2 {}
T {VSS} -125 70 0 0 0.2 0.2 {}
T {cmp} -125 -50 0 0 0.2 0.2 {}
T {valid} -125 -10 0 0 0.2 0.2 {}
T {force_hv} -125 30 0 0 0.2 0.2 {}
T {hyst_n} 125 -50 0 1 0.2 0.2 {}
T {rst_n} 125 -10 0 1 0.2 0.2 {}
T {flag_hv} 125 30 0 1 0.2 0.2 {}
T {@symname} -60 -135 0 0 0.3 0.3 {}
T {@name} 135 -135 0 0 0.2 0.2 {}
