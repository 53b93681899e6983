=====================================
Power-down current, item by item
=====================================

1 Design
========

With EN low the clock generator gates CLK at its input and holds PHI1 and
PHI2 closed, so X tracks VIN through S1 and S2. The bias cell opens the
path from the IBIAS pin to its diode and RB, clamps the pin to VSS, and
pulls VBP to VDD, so every current source of the buffer has a Vgs of zero.
The buffer pulls STAGE1 and OUT to VSS. What VDD still carries is leakage:
the off current of the pfet_01v8_lvt current sources (about 300 um at
L = 2 um), the pass switch of the bias cell, the clock generator's logic
held in one state, and the n-well junctions.

No series switch was added on the sources of the current sources, because
their off current at ff, 125 C is 0.54 uA, well inside the 3 uA of the fast
hot corner with the clock generator added.

2 Items on the schematic
========================

Each item was measured on the schematic before any cell was drawn, from a
transient averaged over whole clock periods with CLK running at 1 MHz and
the bench's 5 uA IBIAS sink connected, never from an operating point. The
buffer and bias items come from ``make bias_buffer_pd``
(runs/bias_buffer_pd.txt), the clock generator's from ``make clkgen_pd``
(runs/clkgen_pd.txt), and the total from the pd bench on the whole filter
(``signoff sim signoff/kemscfilter.toml pd --corner tt,ss,ff --schematic``).
The table gives the VDD current of each item in nA.

.. list-table::
   :header-rows: 1

   * - Item
     - tt
     - ss
     - ff, 125 C
   * - Buffer current sources (VBP at VDD)
     - 0.28
     - 0.00001
     - 537
   * - Bias pass switch (off, own well on the diode node)
     - 0.11
     - 0.000005
     - 140
   * - n-well junctions of buffer and bias
     - 0.03
     - 0.03
     - 0.28
   * - Clock generator, phases held, CLK gated
     - 1.32
     - 0.05
     - 774
   * - Sum of the items
     - 1.74
     - 0.07
     - 1 451
   * - Whole filter, pd bench
     - 1.73
     - 0.07
     - 1 451

The clock generator's figures above are from its first cut with EN
(revision 72c8e47). The release latched on a CLK rise, added afterwards to
remove a runt phase, brought 44 more devices, and its power-down current at
ff, 125 C rose to 0.94 uA, on the schematic and extracted alike
(runs/clkgen_pd.txt). The whole filter with every leaf extracted reads
1.62 uA at ff (row idd_pd_ff, runs/signoff_runs.txt).

The core draws nothing from VDD. Its switch gates are driven by the clock
generator, whose current includes them, and its junctions sit between
VIN, X and VSS. The whole filter's figure equals the sum of the items, so
no path was left out. The IBIAS pin sits 11 to 14 mV below VSS in
power-down, which shows that the sink's 5 uA returns through the clamp and
VSS. The figures with every leaf extracted are those of rows idd_pd and
idd_pd_ff.
