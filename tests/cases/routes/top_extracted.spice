* drawn top, extracted flat: MID carries 1.5 fF of leaves and 6 fF of route
.subckt top IN OUT VSS
X1 IN MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 MID OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 IN VSS 1.2f
C1 MID VSS 0.5f
C2 MID VSS 1f
C3 MID VSS 5.5f
C4 MID IN 0.5f
C5 OUT VSS 0.5f
.ends top
