=======================================================
Buffer systematic offset from an unmatched second stage
=======================================================

When the mirror load was widened to W 16 um, L 2 um to lower its Vgs, and M6
was left at W 40 um, L 1 um, the follower offset (OUT - INP) became 1.5 to 1.8 mV
at tt and 4.7 mV at ff, 1.62 V, 125 C, VIN = 0.2 V. The budget for systematic
offset is 2 mV.

M6 no longer ran at the current density of the load, so its Vgs differed from
the MIRROR voltage. STAGE1 had to move by that difference, and the first-stage
gain, which is lowest at the low input end, referred it to the input.

M6 is now W 180 um, L 1.5 um (W/L 120) and carries 40 uA, eight times the
5 uA of each load side (two halves of W 15 um, L 4 um, so W/L 7.5). With 16
times the load's W/L it runs at half the load's current density, so its Vgs
is not matched to MIRROR by sizing. Half the density lowers Vgs in weak
inversion, and the shorter L moves the threshold the other way, so the two
partly cancel. In the margin bench (`make margin`, schematic) STAGE1 sits
between 11.4 mV below and 3.3 mV above MIRROR over the corners and
crossings. The first stage divides that shift by its gain of about 50 to 65,
so the follower offset stays within 0.18 mV at both input ends.

The failure was shown by the operating-point sweep at tt, ss, ff and both
crossings that preceded benches/margin.sp.
