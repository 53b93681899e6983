===============================================
Wake delay near its 1 us minimum, passives low
===============================================

After EN rises the clock generator holds both phases closed while WAKE
discharges through RW into MCW, and releases them when the wake NOR
switches. The delay must lie between 1 and 3 us at every corner and at the
crossings of the ranges.

In the first cut RW was 28 segments of 20 um res_high_po (580 kohm) and MCW
was a 20 x 20 um nfet gate. On the schematic the delay was 1.34 us at tt,
1.31 us at ff and 1.43 us at ss, but only 1.07 us at the crossing of ss
transistors with the resistors and capacitors low (1.62 V, -40 C). The
resistor corner moves the sheet resistance by -15 to +14 %, and that sets
most of the spread, so the first cut sat 7 % above the minimum at one end
and 1.2 us below the maximum at the other.

Fix
===

RW has 32 segments (670 kohm) and MCW is 22 x 20 um. The RC grew by about
26 %, which puts the spread in the middle of the window. The delay on the
schematic is now 1.35 us at ss with the passives low and 2.21 us at ff with
the passives high (runs/clkgen_pd.txt).

A square MCW of 21 x 21 um was tried first. ngspice stopped with "could not
find a valid modelname" for it, because the kit's nfet_01v8 models end at
L = 20.2 um. The extra area therefore went into the width.

The failure was shown by
``signoff sim benches/crossings.toml clkgen_pd --corner ss_passive_low --schematic``
on the first cut.
