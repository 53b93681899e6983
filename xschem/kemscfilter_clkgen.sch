v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kemscfilter_clkgen.sch  two-phase non-overlapping clock generator} 0 -1200 0 0 0.4 0.4 {}
T {clock inverter, twice the nfet width for even edges} 110 -1070 0 0 0.2 0.2 {}
T {clock inverter, minimum: drives one NOR input} 110 -950 0 0 0.2 0.2 {}
T {phase 1} -300 -930 0 0 0.3 0.3 {}
T {NOR series pair, 0.84 um: a slow rise only adds to the gap} 110 -870 0 0 0.2 0.2 {}
T {NOR series pair, 0.84 um: a slow rise only adds to the gap} 110 -750 0 0 0.2 0.2 {}
T {minimum: drives one delay gate} 110 -630 0 0 0.2 0.2 {}
T {minimum, fed from the other driver output so the gap covers the drivers} 110 -510 0 0 0.2 0.2 {}
T {delay, L = 1.7 brings the pull-up near the nfet (7 against 11 uA)} 1010 -810 0 0 0.2 0.2 {}
T {delay, L = 5 sets the gap, W = 0.7 offsets the drawn wiring of DELAY_MID and DELAY} 1010 -690 0 0 0.2 0.2 {}
T {second delay stage, same as the first} 1010 -570 0 0 0.2 0.2 {}
T {second delay stage, even count keeps the polarity} 1010 -450 0 0 0.2 0.2 {}
T {hold gate series pair, 0.84 um: drives one driver gate} 1910 -870 0 0 0.2 0.2 {}
T {hold gate series pair, 0.84 um: drives one driver gate} 1910 -750 0 0 0.2 0.2 {}
T {minimum: drives one driver gate} 1910 -630 0 0 0.2 0.2 {}
T {minimum: HOLD high forces the phase high} 1910 -510 0 0 0.2 0.2 {}
T {driver, twice the nfet width: edges under 0.6 ns into 16 fF} 2810 -750 0 0 0.2 0.2 {}
T {driver, minimum: 16 fF of switch gates and wire} 2810 -630 0 0 0.2 0.2 {}
T {complement, twice the nfet width, driven by its phase so it lags at both edges} 3710 -750 0 0 0.2 0.2 {}
T {complement, minimum: 13 to 16 fF of dummy gates and wire} 3710 -630 0 0 0.2 0.2 {}
T {phase 2} -300 -380 0 0 0.3 0.3 {}
T {NOR series pair, 0.84 um: a slow rise only adds to the gap} 110 -320 0 0 0.2 0.2 {}
T {NOR series pair, 0.84 um: a slow rise only adds to the gap} 110 -200 0 0 0.2 0.2 {}
T {minimum: drives one delay gate} 110 -80 0 0 0.2 0.2 {}
T {minimum, fed from the other driver output so the gap covers the drivers} 110 40 0 0 0.2 0.2 {}
T {delay, L = 1.7 brings the pull-up near the nfet (7 against 11 uA)} 1010 -260 0 0 0.2 0.2 {}
T {delay, L = 5 sets the gap, W = 0.7 offsets the drawn wiring of DELAY_MID and DELAY} 1010 -140 0 0 0.2 0.2 {}
T {second delay stage, same as the first} 1010 -20 0 0 0.2 0.2 {}
T {second delay stage, even count keeps the polarity} 1010 100 0 0 0.2 0.2 {}
T {hold gate series pair, 0.84 um: drives one driver gate} 1910 -320 0 0 0.2 0.2 {}
T {hold gate series pair, 0.84 um: drives one driver gate} 1910 -200 0 0 0.2 0.2 {}
T {minimum: drives one driver gate} 1910 -80 0 0 0.2 0.2 {}
T {minimum: HOLD high forces the phase high} 1910 40 0 0 0.2 0.2 {}
T {driver, twice the nfet width: edges under 0.6 ns into 16 fF} 2810 -200 0 0 0.2 0.2 {}
T {driver, minimum: 16 fF of switch gates and wire} 2810 -80 0 0 0.2 0.2 {}
T {complement, twice the nfet width, driven by its phase so it lags at both edges} 3710 -200 0 0 0.2 0.2 {}
T {complement, minimum: 13 to 16 fF of dummy gates and wire} 3710 -80 0 0 0.2 0.2 {}
T {power-down and wake} -300 400 0 0 0.3 0.3 {}
T {EN inverter, twice the nfet width: drives the clock gate, the wake NOR and RW} 110 450 0 0 0.2 0.2 {}
T {minimum: its 10 kohm or so is nothing beside RW} 110 570 0 0 0.2 0.2 {}
T {presets WAKE to VDD soon after EN falls, so a short power-down still gets the whole delay} 110 690 0 0 0.2 0.2 {}
T {clock gate series pair, 0.84 um, ENB next to VDD so that CLK draws nothing from VDD in power-down} 1010 450 0 0 0.2 0.2 {}
T {clock gate series pair, 0.84 um: drives NOR1 and the clock inverter} 1010 570 0 0 0.2 0.2 {}
T {minimum: drives NOR1 and the clock inverter} 1010 690 0 0 0.2 0.2 {}
T {minimum: EN low holds CLKB low, so nothing after the gate toggles} 1010 810 0 0 0.2 0.2 {}
T {wake resistor, 32 x 20 um in series, 670 kohm: an RC rather than a count of CLK edges, so the delay holds at any clock rate} 1910 450 0 0 0.2 0.2 {}
T {wake capacitor, 22 x 20 um of gate oxide, 3.7 pF: five times the MIM density, inverted all the way down to the NOR threshold} 1910 750 0 0 0.2 0.2 {}
T {wake NOR series pair, 0.84 um: EN low clears READY at once} 2810 450 0 0 0.2 0.2 {}
T {wake NOR series pair, 0.84 um: its threshold on WAKE ends the delay} 2810 570 0 0 0.2 0.2 {}
T {minimum: drives one inverter} 2810 690 0 0 0.2 0.2 {}
T {minimum: EN low clears READY at once} 2810 810 0 0 0.2 0.2 {}
T {inverter, twice the nfet width: sharpens the slow edge of READY} 3710 450 0 0 0.2 0.2 {}
T {minimum: drives one NOR input} 3710 570 0 0 0.2 0.2 {}
T {run NOR series pair, 0.84 um: TM high holds the phases whatever WAKE says} 4610 450 0 0 0.2 0.2 {}
T {run NOR series pair, 0.84 um: drives one inverter} 4610 570 0 0 0.2 0.2 {}
T {minimum: drives one inverter} 4610 690 0 0 0.2 0.2 {}
T {minimum: drives one inverter} 4610 810 0 0 0.2 0.2 {}
T {hold inverter, twice the nfet width: four gates of the phase gates, as TM drove them} 5510 450 0 0 0.2 0.2 {}
T {minimum: releases the four hold gates together} 5510 570 0 0 0.2 0.2 {}
C {ipin.sym} -300 -1100 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -1070 0 0 {name=p2 lab=TM}
C {ipin.sym} -300 -1040 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -1010 0 0 {name=p4 lab=PHI1}
C {opin.sym} -300 -980 0 0 {name=p5 lab=PHI1B}
C {opin.sym} -300 -950 0 0 {name=p6 lab=PHI2}
C {opin.sym} -300 -920 0 0 {name=p7 lab=PHI2B}
C {iopin.sym} -300 -890 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -860 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1060 0 0 {name=MPIN
W=0.84
L=0.15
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
C {lab_pin.sym} 20 -1090 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -1030 0 1 {name=l2 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} -20 -1060 0 0 {name=l3 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 -1060 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -940 0 0 {name=MNIN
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
C {lab_pin.sym} 20 -970 0 1 {name=l5 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 20 -910 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -940 0 0 {name=l7 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 -940 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -860 0 0 {name=MP1NC
W=0.84
L=0.15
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
C {lab_pin.sym} 20 -890 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -830 0 1 {name=l10 sig_type=std_logic lab=NOR1_STACK}
C {lab_pin.sym} -20 -860 0 0 {name=l11 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 -860 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -740 0 0 {name=MP1NF
W=0.84
L=0.15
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
C {lab_pin.sym} 20 -770 0 1 {name=l13 sig_type=std_logic lab=NOR1_STACK}
C {lab_pin.sym} 20 -710 0 1 {name=l14 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} -20 -740 0 0 {name=l15 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 20 -740 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -620 0 0 {name=MN1NC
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
C {lab_pin.sym} 20 -650 0 1 {name=l17 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 20 -590 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -620 0 0 {name=l19 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 -620 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MN1NF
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
C {lab_pin.sym} 20 -530 0 1 {name=l21 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 20 -470 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -500 0 0 {name=l23 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 20 -500 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=MP1D1
W=0.42
L=1.7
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
C {lab_pin.sym} 920 -830 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -770 0 1 {name=l26 sig_type=std_logic lab=DELAY1_MID}
C {lab_pin.sym} 880 -800 0 0 {name=l27 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 920 -800 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -680 0 0 {name=MN1D1
W=0.7
L=5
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
C {lab_pin.sym} 920 -710 0 1 {name=l29 sig_type=std_logic lab=DELAY1_MID}
C {lab_pin.sym} 920 -650 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -680 0 0 {name=l31 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 920 -680 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=MP1D2
W=0.42
L=1.7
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
C {lab_pin.sym} 920 -590 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -530 0 1 {name=l34 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 880 -560 0 0 {name=l35 sig_type=std_logic lab=DELAY1_MID}
C {lab_pin.sym} 920 -560 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -440 0 0 {name=MN1D2
W=0.42
L=5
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
C {lab_pin.sym} 920 -470 0 1 {name=l37 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 920 -410 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -440 0 0 {name=l39 sig_type=std_logic lab=DELAY1_MID}
C {lab_pin.sym} 920 -440 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -860 0 0 {name=MP1GT
W=0.84
L=0.15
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
C {lab_pin.sym} 1820 -890 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -830 0 1 {name=l42 sig_type=std_logic lab=DRIVE1_STACK}
C {lab_pin.sym} 1780 -860 0 0 {name=l43 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1820 -860 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -740 0 0 {name=MP1GD
W=0.84
L=0.15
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
C {lab_pin.sym} 1820 -770 0 1 {name=l45 sig_type=std_logic lab=DRIVE1_STACK}
C {lab_pin.sym} 1820 -710 0 1 {name=l46 sig_type=std_logic lab=DRIVE1}
C {lab_pin.sym} 1780 -740 0 0 {name=l47 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 1820 -740 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -620 0 0 {name=MN1GD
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
C {lab_pin.sym} 1820 -650 0 1 {name=l49 sig_type=std_logic lab=DRIVE1}
C {lab_pin.sym} 1820 -590 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -620 0 0 {name=l51 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 1820 -620 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MN1GT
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
C {lab_pin.sym} 1820 -530 0 1 {name=l53 sig_type=std_logic lab=DRIVE1}
C {lab_pin.sym} 1820 -470 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -500 0 0 {name=l55 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1820 -500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -740 0 0 {name=MP1DR
W=0.84
L=0.15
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
C {lab_pin.sym} 2720 -770 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -710 0 1 {name=l58 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2680 -740 0 0 {name=l59 sig_type=std_logic lab=DRIVE1}
C {lab_pin.sym} 2720 -740 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -620 0 0 {name=MN1DR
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
C {lab_pin.sym} 2720 -650 0 1 {name=l61 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2720 -590 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 -620 0 0 {name=l63 sig_type=std_logic lab=DRIVE1}
C {lab_pin.sym} 2720 -620 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -740 0 0 {name=MP1CP
W=0.84
L=0.15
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
C {lab_pin.sym} 3620 -770 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 -710 0 1 {name=l66 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 3580 -740 0 0 {name=l67 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 3620 -740 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -620 0 0 {name=MN1CP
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
C {lab_pin.sym} 3620 -650 0 1 {name=l69 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 3620 -590 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 -620 0 0 {name=l71 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 3620 -620 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -310 0 0 {name=MP2NC
W=0.84
L=0.15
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
C {lab_pin.sym} 20 -340 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -280 0 1 {name=l74 sig_type=std_logic lab=NOR2_STACK}
C {lab_pin.sym} -20 -310 0 0 {name=l75 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 20 -310 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -190 0 0 {name=MP2NF
W=0.84
L=0.15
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
C {lab_pin.sym} 20 -220 0 1 {name=l77 sig_type=std_logic lab=NOR2_STACK}
C {lab_pin.sym} 20 -160 0 1 {name=l78 sig_type=std_logic lab=NOR2}
C {lab_pin.sym} -20 -190 0 0 {name=l79 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 20 -190 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -70 0 0 {name=MN2NC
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
C {lab_pin.sym} 20 -100 0 1 {name=l81 sig_type=std_logic lab=NOR2}
C {lab_pin.sym} 20 -40 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -70 0 0 {name=l83 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 20 -70 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN2NF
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
C {lab_pin.sym} 20 20 0 1 {name=l85 sig_type=std_logic lab=NOR2}
C {lab_pin.sym} 20 80 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 50 0 0 {name=l87 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 20 50 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=MP2D1
W=0.42
L=1.7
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
C {lab_pin.sym} 920 -280 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -220 0 1 {name=l90 sig_type=std_logic lab=DELAY2_MID}
C {lab_pin.sym} 880 -250 0 0 {name=l91 sig_type=std_logic lab=NOR2}
C {lab_pin.sym} 920 -250 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -130 0 0 {name=MN2D1
W=0.7
L=5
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
C {lab_pin.sym} 920 -160 0 1 {name=l93 sig_type=std_logic lab=DELAY2_MID}
C {lab_pin.sym} 920 -100 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -130 0 0 {name=l95 sig_type=std_logic lab=NOR2}
C {lab_pin.sym} 920 -130 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -10 0 0 {name=MP2D2
W=0.42
L=1.7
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
C {lab_pin.sym} 920 -40 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 20 0 1 {name=l98 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 880 -10 0 0 {name=l99 sig_type=std_logic lab=DELAY2_MID}
C {lab_pin.sym} 920 -10 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 110 0 0 {name=MN2D2
W=0.42
L=5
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
C {lab_pin.sym} 920 80 0 1 {name=l101 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 920 140 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 110 0 0 {name=l103 sig_type=std_logic lab=DELAY2_MID}
C {lab_pin.sym} 920 110 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -310 0 0 {name=MP2GT
W=0.84
L=0.15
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
C {lab_pin.sym} 1820 -340 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -280 0 1 {name=l106 sig_type=std_logic lab=DRIVE2_STACK}
C {lab_pin.sym} 1780 -310 0 0 {name=l107 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1820 -310 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -190 0 0 {name=MP2GD
W=0.84
L=0.15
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
C {lab_pin.sym} 1820 -220 0 1 {name=l109 sig_type=std_logic lab=DRIVE2_STACK}
C {lab_pin.sym} 1820 -160 0 1 {name=l110 sig_type=std_logic lab=DRIVE2}
C {lab_pin.sym} 1780 -190 0 0 {name=l111 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 1820 -190 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -70 0 0 {name=MN2GD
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
C {lab_pin.sym} 1820 -100 0 1 {name=l113 sig_type=std_logic lab=DRIVE2}
C {lab_pin.sym} 1820 -40 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -70 0 0 {name=l115 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 1820 -70 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 50 0 0 {name=MN2GT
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
C {lab_pin.sym} 1820 20 0 1 {name=l117 sig_type=std_logic lab=DRIVE2}
C {lab_pin.sym} 1820 80 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 50 0 0 {name=l119 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1820 50 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -190 0 0 {name=MP2DR
W=0.84
L=0.15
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
C {lab_pin.sym} 2720 -220 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -160 0 1 {name=l122 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2680 -190 0 0 {name=l123 sig_type=std_logic lab=DRIVE2}
C {lab_pin.sym} 2720 -190 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -70 0 0 {name=MN2DR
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
C {lab_pin.sym} 2720 -100 0 1 {name=l125 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2720 -40 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 -70 0 0 {name=l127 sig_type=std_logic lab=DRIVE2}
C {lab_pin.sym} 2720 -70 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -190 0 0 {name=MP2CP
W=0.84
L=0.15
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
C {lab_pin.sym} 3620 -220 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 -160 0 1 {name=l130 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 3580 -190 0 0 {name=l131 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 3620 -190 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -70 0 0 {name=MN2CP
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
C {lab_pin.sym} 3620 -100 0 1 {name=l133 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 3620 -40 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 -70 0 0 {name=l135 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 3620 -70 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=MPENB
W=0.84
L=0.15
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
C {lab_pin.sym} 20 430 0 1 {name=l137 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 490 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 460 0 0 {name=l139 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 460 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MNENB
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
C {lab_pin.sym} 20 550 0 1 {name=l141 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 610 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 580 0 0 {name=l143 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 580 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPRST
W=0.84
L=0.15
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
C {lab_pin.sym} 20 670 0 1 {name=l145 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 20 730 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l147 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 700 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 460 0 0 {name=MPCGE
W=0.84
L=0.15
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
C {lab_pin.sym} 920 430 0 1 {name=l149 sig_type=std_logic lab=CLKG_STACK}
C {lab_pin.sym} 920 490 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 460 0 0 {name=l151 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 920 460 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 580 0 0 {name=MPCGC
W=0.84
L=0.15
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
C {lab_pin.sym} 920 550 0 1 {name=l153 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 920 610 0 1 {name=l154 sig_type=std_logic lab=CLKG_STACK}
C {lab_pin.sym} 880 580 0 0 {name=l155 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 580 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MNCGC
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
C {lab_pin.sym} 920 670 0 1 {name=l157 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 920 730 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 700 0 0 {name=l159 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 700 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 820 0 0 {name=MNCGE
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
C {lab_pin.sym} 920 790 0 1 {name=l161 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 920 850 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 820 0 0 {name=l163 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 920 820 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 760 0 0 {name=MCW
W=22
L=20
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
C {lab_pin.sym} 1820 730 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 790 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 760 0 0 {name=l167 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 1820 760 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 460 0 0 {name=MPWKE
W=0.84
L=0.15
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
C {lab_pin.sym} 2720 430 0 1 {name=l169 sig_type=std_logic lab=READY_STACK}
C {lab_pin.sym} 2720 490 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 460 0 0 {name=l171 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2720 460 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 580 0 0 {name=MPWKW
W=0.84
L=0.15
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
C {lab_pin.sym} 2720 550 0 1 {name=l173 sig_type=std_logic lab=READY}
C {lab_pin.sym} 2720 610 0 1 {name=l174 sig_type=std_logic lab=READY_STACK}
C {lab_pin.sym} 2680 580 0 0 {name=l175 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 2720 580 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=MNWKW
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
C {lab_pin.sym} 2720 670 0 1 {name=l177 sig_type=std_logic lab=READY}
C {lab_pin.sym} 2720 730 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 700 0 0 {name=l179 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 2720 700 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 820 0 0 {name=MNWKE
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
C {lab_pin.sym} 2720 790 0 1 {name=l181 sig_type=std_logic lab=READY}
C {lab_pin.sym} 2720 850 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 820 0 0 {name=l183 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2720 820 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 460 0 0 {name=MPWT
W=0.84
L=0.15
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
C {lab_pin.sym} 3620 430 0 1 {name=l185 sig_type=std_logic lab=WAITING}
C {lab_pin.sym} 3620 490 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 460 0 0 {name=l187 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3620 460 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 580 0 0 {name=MNWT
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
C {lab_pin.sym} 3620 550 0 1 {name=l189 sig_type=std_logic lab=WAITING}
C {lab_pin.sym} 3620 610 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 580 0 0 {name=l191 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3620 580 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4500 460 0 0 {name=MPRNT
W=0.84
L=0.15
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
C {lab_pin.sym} 4520 430 0 1 {name=l193 sig_type=std_logic lab=RUN_STACK}
C {lab_pin.sym} 4520 490 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4480 460 0 0 {name=l195 sig_type=std_logic lab=TM}
C {lab_pin.sym} 4520 460 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4500 580 0 0 {name=MPRNW
W=0.84
L=0.15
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
C {lab_pin.sym} 4520 550 0 1 {name=l197 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 4520 610 0 1 {name=l198 sig_type=std_logic lab=RUN_STACK}
C {lab_pin.sym} 4480 580 0 0 {name=l199 sig_type=std_logic lab=WAITING}
C {lab_pin.sym} 4520 580 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4500 700 0 0 {name=MNRNT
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
C {lab_pin.sym} 4520 670 0 1 {name=l201 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 4520 730 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 700 0 0 {name=l203 sig_type=std_logic lab=TM}
C {lab_pin.sym} 4520 700 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 820 0 0 {name=MNRNW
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
C {lab_pin.sym} 4520 790 0 1 {name=l205 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 4520 850 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 820 0 0 {name=l207 sig_type=std_logic lab=WAITING}
C {lab_pin.sym} 4520 820 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5400 460 0 0 {name=MPHD
W=0.84
L=0.15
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
C {lab_pin.sym} 5420 430 0 1 {name=l209 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 5420 490 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5380 460 0 0 {name=l211 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 5420 460 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5400 580 0 0 {name=MNHD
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
C {lab_pin.sym} 5420 550 0 1 {name=l213 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 5420 610 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 580 0 0 {name=l215 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 5420 580 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 460 0 0 {name=RW[31:0]
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 430 0 0 {name=l217 sig_type=std_logic lab=WAKE,RW_TAP[31:1]}
C {lab_pin.sym} 1800 490 0 0 {name=l218 sig_type=std_logic lab=RW_TAP[31:1],ENB}
C {lab_pin.sym} 1780 460 2 0 {name=l219 sig_type=std_logic lab=VSS}
