==============================================
No wake delay after a supply ramp with EN high
==============================================

After EN rises the clock generator holds both phases closed while WAKE
discharges from VDD through RW, so X is preset to VIN before the first
share. With EN tied high there is no EN edge. MCW is returned to VSS, so
WAKE starts at 0 V with the supply, READY is high from the start and the
wake latches are left in whatever state the ramp gives them.

The startup bench shows it on the filter with every leaf extracted (10 us
ramp, CLK at 1 MHz from the start, VIN 0.4 V). At ff, 1.98 V and -40 C the
phases are never held closed together, and at ss, 1.62 V and 125 C VOUT is
still more than 1 mV from VIN at the end of the 46 us record. With EN low
through the ramp, or TM high, the same runs preset X and release cleanly
(gap 4.19 ns, shortest pulse 496 ns at ff, 1.98 V, -40 C).

Capacitor returned to VDD
=========================

Returning the wake capacitor to VDD makes WAKE rise with the supply, and
WAITING then clears both latches into the holding state. It does not hold
the phases through the ramp, because WAKE discharges through RW while it
rises. During a ramp of slope s it settles near RW x MCW x s, which is
0.36 V for 540 kohm, 3.7 pF and 0.18 V/us, so READY returns as soon as VDD
passes about 0.8 to 1 V, whatever the capacitor's return. Two forms were
simulated on the clock generator's schematic with decks that are not kept,
the ramp at tt and the EN edge at tt, ss and the two crossings of "Wake
delay near its 1 us minimum, passives low":

=====================================  ===============  ==================
MCW                                    VDD at the       RC part after EN
                                       release (tt)     rises
=====================================  ===============  ==================
nfet gate to VSS (drawn)               0.84 V           1.10 to 1.79 us
pfet gate on WAKE, well on VDD         0.84 V           0.32 to 0.79 us
pfet gate on VDD, well on WAKE         0.99 V           1.06 to 1.52 us
=====================================  ===============  ==================

The pfet in inversion is depleted while WAKE sits near VDD, which cuts the
delay after EN rises. The accumulation form keeps that delay, but on the
whole filter (schematics, tt) VOUT was still 180 mV below VIN at 7 us and
15 mV below it at 45 us. The switches barely conduct at 1 V with VIN at
0.4 V, so X is not preset, and a hold that ends with the supply under about
1.3 V cannot preset it.

An RC alone cannot hold through a slow ramp. The discharge of WAKE must
wait for the supply itself. A pfet_01v8_lvt and an nfet_01v8_lvt diode in
series (L = 8 um) that gate RW's return through an nfet_01v8_lvt held the
phases to VDD = 1.09 V at ff, 125 C and 1.71 V at tt, and to 5.5 us after
the ramp at ss, -40 C. The same circuit lengthened the RC part after EN
rises to 5.6 to 6.0 us at ss, -40 C, where its gate sits at the threshold,
and raised the clock generator's power-down current to 0.48 uA at tt and
1.9 uA at ff, 125 C. It is not in the design.
