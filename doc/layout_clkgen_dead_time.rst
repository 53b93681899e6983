======================================================
Clock generator dead time above 12 ns at ss hot, drawn
======================================================

The first drawn clock generator is one row of 34 devices on met2 rails with
a six-track met2 channel above it (79.0 x 6.5 um). It passes DRC and LVS,
and clkgen_gap holds with margin, but the wiring of the delay chains
lengthens both delays by about 40 % against the schematic. At ss, 1.62 V
and 125 C the dead time is 13.65 ns on the extracted cell, above the 12 ns
maximum of the plan (9.85 ns on the schematic).

The figures below come from the clkgen bench with the switch row and the
top's estimated phase routes as its load, all at 1 MHz.

==========  =========  =========  ==========  ==========
Corner      Gap        Gap        Dead time   Dead time
            schematic  extracted  schematic   extracted
==========  =========  =========  ==========  ==========
tt          5.83 ns    7.86 ns    5.85 ns     8.06 ns
ss          7.32 ns    10.32 ns   7.33 ns     10.58 ns
ff          5.44 ns    7.13 ns    5.45 ns     7.31 ns
ff, -40 C   3.61 ns    4.82 ns    3.61 ns     4.94 ns
ss, 125 C   9.85 ns    13.31 ns   9.85 ns     13.65 ns
==========  =========  =========  ==========  ==========

The delay inverters charge their nodes with a few microamps, so every
femtofarad of wire counts. The extraction puts 4.9 to 5.9 fF on NOR1, NOR2
and the two middle nodes of the chains, and 3.2 fF on DELAY1 and DELAY2,
which drive only two 0.15 um gates each. The wiring of the flat L = 5 um
devices (the gate contact strip and the tracks that pass over them) and
the coupling between neighbouring channel tracks make up most of it. With
the wiring capacitors taken out of the extracted netlist, the dead time at
ss and 125 C is 9.75 ns. Taking out those of DELAY1 and DELAY2 alone gives
11.65 ns, and those of the two middle nodes alone 11.59 ns.

Layout alone cannot close the 1.65 ns. With every coupling capacitor
between neighbouring nodes of a chain taken out of the extracted netlist
(NOR to DELAY_MID, DELAY_MID to DELAY and DELAY to DRIVE, in both chains),
the dead time at ss and 125 C is still 11.98 ns. Spacing and shorter
tracks can only remove part of that coupling, and the wire to VSS of the
middle nodes is mostly the gate contact strip of the L = 5 um devices.

The failure was shown by signoff sim of the clkgen bench on the extracted
cell (signoff/kemscfilter.toml, corner ss at temp=125), and the split by
rerunning that deck with the wiring capacitors of one net pair removed.

Fix
===

The first delay nfet of each chain (MN1D1, MN2D1) is widened from 0.42 to
0.7 um at L = 5 um. It pulls DELAY_MID down on the edge that sets the gap,
and its extra gate load falls on NOR1 and NOR2, which are driven by the
0.15 um NOR devices. The width grows along y only, so the row, the
channel, the cell size (79.0 x 6.5 um) and every port position are
unchanged. The layout script draws the device as its own kind (nw) with
the gate contact strip 0.14 um higher.

A width of 0.6 um was tried first. It gave 11.68 ns on the clkgen bench at
ss and 125 C, but the step bench of the whole filter, whose phases drive
the drawn core and the top's routes, still read 12.33 to 12.55 ns there
(``make crossings`` at 76bc01e). At 0.7 um the step bench reads 11.70 ns
at 1 MHz and 11.72 ns at 0.25 MHz at ss and 125 C, and its smallest gap at
ff and -40 C is 3.86 ns.

The clkgen bench figures after the fix are below. The schematic gap at ff
and -40 C, 3.19 ns, sets the upper bound on the width.

==========  =========  =========  ==========  ==========
Corner      Gap        Gap        Dead time   Dead time
            schematic  extracted  schematic   extracted
==========  =========  =========  ==========  ==========
tt          4.93 ns    6.56 ns    4.94 ns     6.70 ns
ss          6.27 ns    8.77 ns    6.28 ns     8.94 ns
ff          4.55 ns    5.91 ns    4.55 ns     6.04 ns
ff, -40 C   3.19 ns    4.18 ns    3.19 ns     4.26 ns
ss, 125 C   7.99 ns    10.76 ns   7.99 ns     10.98 ns
==========  =========  =========  ==========  ==========

The extracted figures come from
``signoff sim signoff/kemscfilter.toml clkgen --corner tt,ss,ff`` and
``signoff sim benches/crossings.toml clkgen --corner ss_hot,ff_cold``, the
schematic figures from the same commands with ``--schematic``, and the
step bench figures from
``signoff sim benches/crossings.toml step --corner ss_hot,ff_cold --at fclk=2.5e5,1e6 --samples 0``.
The cell passes ``signoff run signoff/kemscfilter_clkgen.toml`` and the
top cell stays DRC and LVS clean.
