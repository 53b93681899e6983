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

RW went to 32 segments (670 kohm) and MCW to 22 x 20 um. The RC grew by
about 26 %, which put the spread in the middle of the window, 1.35 us at
ss with the passives low and 2.21 us at ff with the passives high on the
schematic (runs/clkgen_pd.txt at revision 3c239f6).

A square MCW of 21 x 21 um was tried first. ngspice stopped with "could not
find a valid modelname" for it, because the kit's nfet_01v8 models end at
L = 20.2 um. The extra area therefore went into the width.

The release was later latched on a CLK rise
(clkgen_wake_release_runt.rst), so the phases open on the first CLK rise
after the RC runs out, up to one clock period later (1 us at 1 MHz). RW
was cut to 26 segments (540 kohm) to leave room for that period. On the
extracted cell the RC part, from EN rising to WAITING falling, is 1.11 us
at ss with the passives low and 1.78 us at ff with the passives high, so
the wake delay at 1 MHz lies between 1.11 and 2.79 us over the corners and
crossings (runs/clkgen_pd.txt).

The failure was shown by
``signoff sim benches/crossings.toml clkgen_pd --corner ss_passive_low --schematic``
on the first cut.
