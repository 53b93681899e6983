==========================================================
Leakage carried by C1 over the plan's budget at 125 C
==========================================================

Failure
=======

Junction leakage on CTOP and X is a DC current that C1 carries back every
cycle, so it shows as an offset of I_leak / (C1 fs). The plan budgets it
below 0.3 mV (design review, DR6). At ff, 125 C and a 0.25 MHz clock the
drawn core misses that budget:

.. list-table::
   :header-rows: 1

   * - Figure at ff, VIN 0.4 V
     - Schematic
     - Core extracted
   * - leak bench, leak_error_mv at 125 C (27 C)
     - -0.64 mV (-0.03 mV)
     - -0.56 mV (-0.03 mV)
   * - testmode clk_offset_mv at 125 C, 0.25 MHz
     - -0.79 mV
     - -0.72 mV
   * - testmode clk_offset_mv at 125 C, 1 MHz
     - -0.31 mV
     - -0.31 mV

The leakage share of the clocked offset grows as 1/fs, so at 0.25 MHz it is
4/3 of the difference between the two clocks: 0.64 mV on the schematic and
0.55 mV extracted, in line with the leak bench. All figures are from
``make leakage`` (runs/leakage.txt). The range row (15 mV) is met with wide
margin; the budget is the plan's, not a row of the specification.

Cause
=====

The leak bench (benches/leak.sp) splits the current: 37 pA into X and 41 pA
into CTOP at ff, 125 C with the core extracted, and none into the buffer's
gate. The junction bench (benches/junction.sp, ``signoff sim
signoff/kemscfilter.toml junction --corner tt,ff --at temp=27,125``) takes one
switch device apart at 125 C: with both junctions of the schematic (0.1218
um2 and 1.42 um each) it leaks 14.9 pA, with the areas alone 2.05 pA, and
with no junction 0.82 pA. The last figure is the same at 27 C and at 125 C
and at both corners; it is ngspice's gmin (1e-12 S) across the two
junctions at 0.4 V, not a device current. So the sidewall of the
diffusion, about 4.5 pA per um of perimeter at 125 C, carries most of the
leakage, the junction area a tenth of it, and subthreshold current through
an open switch none worth counting: in steady state VIN, CTOP and X sit
within a few millivolts of one another.

Attempts
========

1. First cut of the core: every switch and dummy its own device with its own
   source and drain, so CTOP had eight diffusions and X four, as the
   schematic has. Leak bench -0.64 mV on the schematic; the first cut drew
   the same diffusions.
2. The seven devices as one chain on a single diffusion strip (S1, D1, S2,
   D2X, S2, D2C, S1), so that CTOP has four shared diffusions and X two,
   the least that two-finger switches and their dummies allow. Extracted:
   leak bench -0.56 mV, clocked share 0.55 mV.
3. The device cells flattened into the core before extraction, to see
   whether the extraction counts the overlapping diffusion of neighbouring
   device cells twice. The extracted netlist was unchanged: it gives CTOP
   0.85 um2 and 9.9 um of diffusion against 0.49 um2 and 5.7 um drawn, and X
   0.43 um2 and 5.0 um against 0.24 um2 and 2.8 um. Where Magic places the
   difference was not traced, so the extracted figure may be high by up to
   the ratio of the perimeters.

Where it stands
===============

The diffusion on CTOP and X is at its minimum for switches of two 0.42 um
fingers with half-size dummies in one model bin (DR2), and 0.42 um is the
kit's least width. What is left would change the design: a larger C1 (the
whole array grows with it, as alpha is fixed) or a matched leakage
compensation on CTOP and X. Neither was tried. The miss stays open in
signoff/pending with this figure.
