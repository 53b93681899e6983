* small extracted cell for the wiring reader
.subckt cell A B Y VSS
X1 A B Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 A VSS 2f
Cw1 Y a 0.5e-15
cw2 vss Y
+ 1.5f
C3 B VSS 4.0E-16 $ gate wire
Cw4 A A 9f
.ends cell
