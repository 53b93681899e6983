v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kemscfilter_bias.sch  bias diode, VBP filter and power-down} -700 -640 0 0 0.4 0.4 {}
T {MB diode, one unit of the buffer sources, so 5 uA sets 10 and 40 uA} 60 -360 0 0 0.2 0.2 {}
T {DIODE sits about 0.57 V below VDD at tt} 60 -345 0 0 0.2 0.2 {}
T {RB about 50 kohm. With CF and the source gates a pole near 0.8 MHz keeps clock coupling off VBP} 340 -240 0 0 0.2 0.2 {}
T {CF about 1.8 pF to VDD, so VBP follows VDD. MIM because a MOS capacitor} 640 -360 0 0 0.2 0.2 {}
T {would fail the headroom check with its Vds of zero} 640 -345 0 0 0.2 0.2 {}
C {iopin.sym} -700 -550 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -700 -520 0 0 {name=p5 lab=EN}
C {opin.sym} -700 -490 0 0 {name=p2 lab=VBP}
C {iopin.sym} -700 -460 0 0 {name=p3 lab=VDD}
C {iopin.sym} -700 -430 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MB
W=30
L=2
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 2 0 {name=l2 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -300 0 0 {name=RB
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -330 0 0 {name=l5 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 300 -270 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -300 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 -270 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {MS pass switch, lvt with its own well on DIODE. Without the body effect} 60 -160 0 0 0.2 0.2 {}
T {it drops about 22 mV at ss, 1.62 V, -40 C. L 1 keeps its off current near 0.14 uA at ff, 125 C} 60 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MS
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l10 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} -20 -100 2 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -70 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -100 0 0 {name=l13 sig_type=std_logic lab=DIODE}
T {MC clamp, returns the outside sink's current through VSS in power-down} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MC
W=1
L=0.5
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
C {lab_pin.sym} 320 -130 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 -100 2 0 {name=l15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 -70 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {MU pulls VBP to VDD in power-down, so every buffer source is off} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MU
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -100 2 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 -70 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -100 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {MEP, MEN complement of EN. L 0.5 because L 0.15 leaks near 0.1 uA per um at ff, 125 C} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MEP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 100 2 0 {name=l23 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 130 0 0 {name=l24 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 100 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MEN
W=0.5
L=0.5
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
C {lab_pin.sym} 20 170 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 200 2 0 {name=l27 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l29 sig_type=std_logic lab=VSS}
