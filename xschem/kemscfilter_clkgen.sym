v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {kemscfilter_clkgen.sym  two-phase non-overlapping clock generator} -120 -150 0 0 0.2 0.2 {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
L 4 -140 -80 -100 -80 {}
L 4 -140 -40 -100 -40 {}
L 4 100 -80 140 -80 {}
L 4 100 -40 140 -40 {}
L 4 100 0 140 0 {}
L 4 100 40 140 40 {}
L 4 -140 0 -100 0 {}
L 4 -140 40 -100 40 {}
L 4 -140 80 -100 80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=CLK dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=TM dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=EN dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=PHI1 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=PHI1B dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=PHI2 dir=out}
B 5 137.5 37.5 142.5 42.5 {name=PHI2B dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=VDD dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=VSS dir=inout}
T {CLK} -95 -87 0 0 0.2 0.2 {}
T {TM} -95 -47 0 0 0.2 0.2 {}
T {EN} -95 -7 0 0 0.2 0.2 {}
T {VDD} -95 33 0 0 0.2 0.2 {}
T {VSS} -95 73 0 0 0.2 0.2 {}
T {PHI1} 95 -87 0 1 0.2 0.2 {}
T {PHI1B} 95 -47 0 1 0.2 0.2 {}
T {PHI2} 95 -7 0 1 0.2 0.2 {}
T {PHI2B} 95 33 0 1 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {@name} 105 -125 0 0 0.2 0.2 {}
