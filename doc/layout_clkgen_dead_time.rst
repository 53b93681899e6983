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

The fix is not made yet. Shorter tracks for the four delay nodes (the
second delay stage placed beside the gate stage it drives) and wider
spacing to the tracks beside them are the first step. Shorter delay
devices would also bring the dead time under 12 ns, but they cost gap at
ff and -40 C, which is 4.82 ns extracted against the 3 ns minimum.

The failure was shown by signoff sim of the clkgen bench on the extracted
cell (signoff/kemscfilter.toml, corner ss at temp=125), and the split by
rerunning that deck with the wiring capacitors of one net pair removed.
