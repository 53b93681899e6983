v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
T {@symname} -70 -85 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
L 7 -100 -40 -80 -40 {}
T {INP} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
L 7 -100 -20 -80 -20 {}
T {INN} -75 -26 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 7 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=in}
L 7 -100 0 -80 0 {}
T {VBP} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
L 7 -100 20 -80 20 {}
T {EN} -75 14 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 7 0 -80 0 -60 {}
T {VDD} -12 -55 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 0 60 0 80 {}
T {VSS} -12 40 0 0 0.15 0.15 {}
