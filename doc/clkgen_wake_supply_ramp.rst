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

Fix
===

A power-on node POR now lags the supply and holds WAKE high while it
lags. Two pfet_01v8 of 0.42 x 20 um in series, gates on VSS, charge POR
from VDD into a 22 x 10 um nfet gate capacitor (MCPO, about 1.9 pF). A
pfet_01v8_lvt of 1.68 / 1 um (MPPOH) from VDD to WAKE, gate on POR, sits
beside the EN preset. While POR lags VDD by more than a threshold it holds
WAKE at VDD, READY stays low and both phases stay closed. Once POR has
caught up, MPPOH is off and WAKE discharges through RW as after EN rises,
so the release is latched on a CLK rise exactly as on the EN path. With
the supply up POR sits at VDD, so the hold adds no static current and no
load to WAKE beyond a drain junction.

The charge path conducts only once VDD passes its threshold, and its
resistance is highest at low VDD, so POR lags most while the supply is
low. Its time constant after the ramp is 3.2 us at ff, -40 C, 4.0 us at
ff, 125 C and 9.5 us at ss, 125 C. One 0.42 x 20 um pfet into a 22 x 20 um
capacitor gave the same lag within 0.1 us at every corner, so the
capacitor was halved and the second pfet added, which is narrower in the
layout. A pfet_01v8 of 0.84 / 0.15 um as the hold device also held
through the ramp, but it lengthened the RC part after EN rises at ff with
the passives high from 1.790 to 1.807 us through its leakage into RW, and
it lifted WAKE only to 0.55 V after a supply cycle at ss, -40 C (below). The lvt
device at L = 1 um gives 1.806 us there and 1.348 against 1.339 us at ff.

Ramp with EN tied high
----------------------

On the clock generator's schematic, with a 10 us ramp, CLK at 1 MHz from
the start and the phases loaded as in the clkgen bench, the hold ends on a
CLK rise after VDD has reached its final value at every corner and
crossing. The figures come from decks under build/ that are not kept.

====================  ================  ==============  =================
Corner                Phases held       WAITING falls   Phases open
                      closed from VDD
====================  ================  ==============  =================
tt                    0.66 V            15.24 us        15.5 us
ss                    0.89 V            15.28 us        15.5 us
ff                    0.40 V            15.42 us        15.5 us
ff, 1.98 V, -40 C     0.71 V            13.15 us        13.5 us
ss, 1.62 V, 125 C     0.58 V            19.06 us        19.5 us
ff, 1.62 V, 125 C     0.32 V            18.04 us        18.5 us
ss, passives low      0.89 V            14.70 us        15.5 us
ff, passives high     0.40 V            16.12 us        16.5 us
====================  ================  ==============  =================

On the whole filter with every leaf extracted (runs/startup.txt), VOUT
follows VIN within 1 mV from 6.6 us at ff, 1.98 V, -40 C and from 8.5 us
at ss, 1.62 V, 125 C, while both phases are held. The phases open at
13.5 and 19.5 us with no overlap, a smallest gap of 4.22 and 10.87 ns and
no pulse shorter than 488 ns, and VOUT stays within 1 mV of VIN. EN low
through the ramp and TM high behave as before the fix.

Slow ramps and supply dips
--------------------------

A slower ramp lets POR keep up, so the phases open at a lower VDD. On the
clock generator's schematic a 50 us ramp opens them at 1.57 V at ss,
-40 C and at 1.72 V at ff, 1.98 V, -40 C. A 100 us ramp opens them at
1.34 V at ss, -40 C, just above the 1.3 V at which the switches preset X,
so 100 us is the longest ramp that presets X. On the whole filter at tt
(leaves extracted), a 50 us ramp opens the phases at 1.71 V with VOUT
already within 1 mV at 33.7 us, and a 100 us ramp opens them at 1.45 V
with VOUT within 1 mV 2.1 us after the ramp ends.

When VDD falls, POR follows it down through the drain junction of the
second charge pfet and through its channel, but only to about a diode
drop above VDD or a threshold above VSS, whichever is higher. The hold
therefore rearms only after a deep dip. On the clock generator's
schematic, with VDD taken from its final value in 1 us, held for 10 us and
restored in 1 us, a dip to 0.6 V rearmed the hold fully at ff, 125 C and a
dip to 0.2 V at tt. At tt a dip to 0.6 V lifted WAKE only to 0.92 V, and at
ss, -40 C a dip to 0 V lifted it to 0.85 V, because POR stayed at 0.72 V.
After 1 ms at 0 V and a 10 us ramp back, POR had fallen to 0.57 V and the
hold kept the phases closed for 4.1 us at ss, -40 C with WAKE at 1.27 V.
A dip that does not rearm the hold leaves X wherever the dip puts it, and
VOUT then settles over about 100 cycles as before the fix. Dips were not
run on the whole filter.

The wider clock generator lengthens the drawn PHI2 route to 15.4 fF, so
the four phase estimates of the hand-written top and of the clock
generator's benches went from 15 to 20 fF (runs/routes.txt). With the
hold and the new estimates, idd_pd is 0.002 uA at tt, 0.0001 uA at ss and
1.62 uA at ff, vout_pd at most 1.16 mV and wake_us 1.41, 1.62 and 1.38 us
at tt, ss and ff (every leaf extracted, ``signoff sim
signoff/kemscfilter.toml pd wake --corner tt,ss,ff``). The same wake run
at ff before the fix gives 1.385 us, against 1.383 us with it.

The failure was shown by
``signoff sim benches/crossings.toml startup --corner ff_cold,ss_hot --at case=1,2,3``
on revision 461e40f.
