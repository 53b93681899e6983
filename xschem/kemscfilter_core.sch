v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kemscfilter_core.sch  switches, dummies and the C1:C2 array} -560 -460 0 0 0.4 0.4 {}
T {10 x 10 um MIM units, about 0.2 pF each, so alpha = 30 / 2 = 15} -560 400 0 0 0.2 0.2 {}
C {iopin.sym} -560 -380 0 0 {name=p1 lab=VIN}
C {iopin.sym} -560 -350 0 0 {name=p2 lab=X}
C {ipin.sym} -560 -320 0 0 {name=p3 lab=PHI1}
C {ipin.sym} -560 -290 0 0 {name=p4 lab=PHI1B}
C {ipin.sym} -560 -260 0 0 {name=p5 lab=PHI2}
C {ipin.sym} -560 -230 0 0 {name=p6 lab=PHI2B}
C {iopin.sym} -560 -200 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -250 0 0 {name=MS1[1:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -280 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -220 -250 0 0 {name=l2 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} -180 -220 0 0 {name=l3 sig_type=std_logic lab=CTOP}
C {lab_pin.sym} -180 -250 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {S1, two 0.42 um fingers: every switch and dummy in one model bin} -140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MD1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -130 0 0 {name=l5 sig_type=std_logic lab=CTOP}
C {lab_pin.sym} -220 -100 0 0 {name=l6 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} -180 -70 0 0 {name=l7 sig_type=std_logic lab=CTOP}
C {lab_pin.sym} -180 -100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {S1 dummy on CTOP, half size} -140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 50 0 0 {name=MD1V
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 20 0 0 {name=l27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -220 50 0 0 {name=l28 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} -180 80 0 0 {name=l29 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -180 50 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {S1 dummy on VIN, half size: in a second section VIN is a floating C2, as X is for S2} -140 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MS2[1:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -280 0 0 {name=l9 sig_type=std_logic lab=CTOP}
C {lab_pin.sym} 280 -250 0 0 {name=l10 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 320 -220 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 -250 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {S2, two 0.42 um fingers} 360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MD2C
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 0 {name=l13 sig_type=std_logic lab=CTOP}
C {lab_pin.sym} 280 -100 0 0 {name=l14 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 320 -70 0 0 {name=l15 sig_type=std_logic lab=CTOP}
C {lab_pin.sym} 320 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {S2 dummy on CTOP, half size: S2 closes on two floating plates} 360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=MD2X
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 20 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 50 0 0 {name=l18 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 320 80 0 0 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 50 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {S2 dummy on X, half size} 360 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 250 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 220 0 0 {name=l21 sig_type=std_logic lab=CTOP}
C {lab_pin.sym} -200 280 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {C1, 2 units on the array diagonal, bottom plates on VSS} -170 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 250 0 0 {name=C2[29:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 280 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {C2, 30 units, bottom plates on VSS} 330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 250 0 0 {name=CD[27:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 280 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {dummy ring, 28 units on VSS} 830 240 0 0 0.2 0.2 {}
