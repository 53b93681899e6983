* one leaf, extracted: 1 fF on A, 0.5 fF on B
.subckt leaf A B VSS
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A VSS 1f
C1 B VSS 0.5f
.ends leaf
