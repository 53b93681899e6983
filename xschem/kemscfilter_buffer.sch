v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kemscfilter_buffer.sch  two-stage Miller follower for node X} -700 -640 0 0 0.4 0.4 {}
T {MT1, MT2 tail, 2 bias units for 10 uA. W/L 15 keeps Vdsat low at VIN 0.6 V, ss, -40 C} 0 -490 0 0 0.2 0.2 {}
T {MO1 to MO8 second-stage source, 8 bias units for 40 uA. L 2 for output resistance} 400 -490 0 0 0.2 0.2 {}
T {M1, M2 pair, W L 30 um2 for 2.8 mV offset sigma. L 2 for gain and a lower gm.} -140 -340 0 0 0.2 0.2 {}
T {Each side two halves of W 7.5, drawn ABBA about a common centroid} -140 -355 0 0 0.2 0.2 {}
T {well on VDD, so the body effect raises Vsg at VIN 0.2 V, ff, 125 C} -140 -325 0 0 0.2 0.2 {}
T {M3, M4 load, lvt at W/L 7.5 so the pair stays saturated at VIN 0.2 V} -140 -20 0 0 0.2 0.2 {}
T {120 um2 each for flicker noise and under 1 mV of offset.} -140 -5 0 0 0.2 0.2 {}
T {Each side two halves of W 15, drawn ABBA under the pair} -140 10 0 0 0.2 0.2 {}
T {M6 second stage, 8 times the load current at 16 times its W/L, so half its current density} 1060 -55 0 0 0.2 0.2 {}
T {STAGE1 then sits up to 12 mV from MIRROR, and the first-stage gain of about 50 divides that} 1060 -40 0 0 0.2 0.2 {}
T {weak inversion keeps Vdsat under 0.1 V at OUT 0.2 V. L 1.5 for gain} 1060 -25 0 0 0.2 0.2 {}
T {RZ about 4 kohm, near (1 + CL/Cc)/gm2 at 125 C to cancel the output pole} 640 -290 0 0 0.2 0.2 {}
T {CC 5 units of 1 pF for unity gain near 2 MHz} 640 -160 0 0 0.2 0.2 {}
T {bottom plates on OUT, a driven node} 640 -145 0 0 0.2 0.2 {}
C {ipin.sym} -700 -550 0 0 {name=p1 lab=INP}
C {ipin.sym} -700 -520 0 0 {name=p2 lab=INN}
C {opin.sym} -700 -490 0 0 {name=p3 lab=OUT}
C {ipin.sym} -700 -460 0 0 {name=p4 lab=VBP}
C {ipin.sym} -700 -430 0 0 {name=p7 lab=EN}
C {iopin.sym} -700 -400 0 0 {name=p5 lab=VDD}
C {iopin.sym} -700 -370 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -420 0 0 {name=MT1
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
C {lab_pin.sym} 20 -450 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -420 2 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -390 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -420 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -420 0 0 {name=MT2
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
C {lab_pin.sym} 120 -450 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -420 2 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 -390 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -420 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -420 0 0 {name=MO1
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
C {lab_pin.sym} 420 -450 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -420 2 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -390 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 -420 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -420 0 0 {name=MO2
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
C {lab_pin.sym} 520 -450 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -420 2 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 -390 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 520 -420 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -420 0 0 {name=MO3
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
C {lab_pin.sym} 620 -450 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -420 2 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -390 0 0 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 -420 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -420 0 0 {name=MO4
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
C {lab_pin.sym} 720 -450 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -420 2 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 -390 0 0 {name=l23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 720 -420 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -420 0 0 {name=MO5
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
C {lab_pin.sym} 820 -450 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -420 2 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -390 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 -420 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -420 0 0 {name=MO6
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
C {lab_pin.sym} 920 -450 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -420 2 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -390 0 0 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 -420 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -420 0 0 {name=MO7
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
C {lab_pin.sym} 1020 -450 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -420 2 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 -390 0 0 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 -420 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -420 0 0 {name=MO8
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
C {lab_pin.sym} 1120 -450 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -420 2 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 -390 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1120 -420 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -260 0 0 {name=M1_0
W=7.5
L=2
nf=1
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
C {lab_pin.sym} -120 -290 0 0 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -160 -260 2 0 {name=l42 sig_type=std_logic lab=INN}
C {lab_pin.sym} -120 -230 0 0 {name=l43 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} -120 -260 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -260 0 0 {name=M1_1
W=7.5
L=2
nf=1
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
C {lab_pin.sym} -220 -290 0 0 {name=l66 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -260 -260 2 0 {name=l67 sig_type=std_logic lab=INN}
C {lab_pin.sym} -220 -230 0 0 {name=l68 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} -220 -260 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -260 0 0 {name=M2_0
W=7.5
L=2
nf=1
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
C {lab_pin.sym} 160 -290 0 0 {name=l45 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -260 2 0 {name=l46 sig_type=std_logic lab=INP}
C {lab_pin.sym} 160 -230 0 0 {name=l47 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 160 -260 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -260 0 0 {name=M2_1
W=7.5
L=2
nf=1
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
C {lab_pin.sym} 260 -290 0 0 {name=l70 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -260 2 0 {name=l71 sig_type=std_logic lab=INP}
C {lab_pin.sym} 260 -230 0 0 {name=l72 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 260 -260 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -100 0 0 {name=M3_0
W=15
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -120 -130 0 0 {name=l49 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} -160 -100 2 0 {name=l50 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} -120 -70 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -100 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 -100 0 0 {name=M3_1
W=15
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -220 -130 0 0 {name=l74 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} -260 -100 2 0 {name=l75 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} -220 -70 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -100 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -100 0 0 {name=M4_0
W=15
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 160 -130 0 0 {name=l53 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 120 -100 2 0 {name=l54 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 160 -70 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -100 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -100 0 0 {name=M4_1
W=15
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -130 0 0 {name=l78 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 220 -100 2 0 {name=l79 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 260 -70 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -100 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=M6
W=180
L=1.5
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 -100 2 0 {name=l58 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1020 -70 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -260 0 0 {name=RZ
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -290 0 0 {name=l61 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 600 -230 0 0 {name=l62 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 580 -260 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=CC[4:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l64 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 600 -70 0 0 {name=l65 sig_type=std_logic lab=OUT}
T {MHS holds STAGE1 at VSS in power-down, so M6 is off} 1060 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MHS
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
C {lab_pin.sym} 1020 130 0 0 {name=l82 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 980 160 2 0 {name=l83 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 190 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 160 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {MHO pulls OUT to VSS in power-down. W 1 holds OUT near 1 mV against} 1060 240 0 0 0.2 0.2 {}
T {the sources' off current of about 0.5 uA at ff, 125 C} 1060 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MHO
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
C {lab_pin.sym} 1020 270 0 0 {name=l86 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 300 2 0 {name=l87 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 330 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {MEP, MEN complement of EN. L 0.5 because L 0.15 leaks near 0.1 uA per um at ff, 125 C} 660 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MEP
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
C {lab_pin.sym} 620 130 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 160 2 0 {name=l91 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 190 0 0 {name=l92 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 160 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MEN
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
C {lab_pin.sym} 620 230 0 0 {name=l94 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 580 260 2 0 {name=l95 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 290 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l97 sig_type=std_logic lab=VSS}
