====================================================
Load on X above the plan's budget, every leaf drawn
====================================================

Failure
=======

The plan allows at most 60 fF on X besides C2 (1 % of C2). With every leaf
drawn, the model's capacitance deck and the bufcap bench (``make
cx_attempts``, runs/cx_attempts.txt, tt) give 126 fF:

.. list-table::
   :header-rows: 1

   * - Part of Cx at tt
     - fF
     - Source
   * - core, extracted (X wiring, S2 and dummy junctions)
     - 76.2
     - agree bench, cx_core_ff
   * - buffer input, extracted (charge per volt, the design review's DR13)
     - 45.0
     - bufcap bench, cin_ff
   * - route from the core to the buffer, estimated in the top
     - 5.0
     - spice/kemscfilter.spice, cw_x (0.32 fF drawn, runs/routes.txt)

About 51 fF of the core's share is the overlap of each unit's met4 top
contact strip with its own bottom plate, 1.7 to 1.9 fF per unit
(layout_core_mim_top_contact.rst). Every C1 and C2 unit carries the same
term, so it scales both and leaves alpha unchanged. Without it Cx is about
75 fF, still 15 fF over. The rest of the excess is the buffer's input
capacitance, which the design review put at 10 to 20 fF and which is 41 to
49 fF over the corners.

The budget exists to keep the ratio error inside 2.5 % of f-3dB, and that
holds: alpha_eff is 14.875 at tt, and f3db is +0.8 to +1.1 % with every leaf
extracted (row f3db) and on the whole extracted top (row top_f3db).

Cause
=====

The input pair's n-well is tied to VDD (buffer_pair_well_on_source.rst), so
its gate-to-well capacitance is not bootstrapped by the follower. With 30 um2
of gate per side in moderate inversion that term dominates the input
capacitance.

Attempts
========

Three changes were tried on the buffer's schematic, each as a patch on a
copy (benches/variants/), with the bufcap bench at tt, ss and ff and the
margin bench at the ff, 1.62 V, 125 C crossing:

1. Pair well tied to the common source (pair_well_on_source.patch). The
   input capacitance falls to 2.4 fF at tt, 2.3 fF at ss and 3.7 fF at ff,
   but at VIN = 0.2 V the pair leaves saturation: Vds - Vdsat of M2 is
   -16 mV and the least margin of the buffer -26 mV, against the 50 mV that
   the design review's DR3 requires.
2. The same well tie with a wide nfet_01v8_lvt load (W 60 um, L 2 um) was
   tried when the buffer was first designed, and the pair stayed in triode
   (buffer_pair_well_on_source.rst).
3. Pair at half its gate area (pair_half_area.patch, L 1 um). The input
   capacitance falls to 21.2 fF at tt, 23.1 fF at ss and 19.5 fF at ff and
   the margins hold (116 mV least), so Cx without the per-unit overlap would
   be about 52 fF. The pair's offset sigma grows by the square root of 2,
   from the 2.8 mV of runs/mc300.txt to about 4.0 mV, over the 3 mV that
   the offset budget (the design review's DR9) allows, so the change was not
   kept.

The design is unchanged. The miss stands in ``signoff/pending`` as
cx_budget.
