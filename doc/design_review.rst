==========================================
kemscfilter design review of the plan
==========================================

1 Findings
==========

The plan was reviewed against the specification and the locked limits before
any circuit was entered, and again when the core was drawn (DR10 to DR14).
Each finding below was shown with a failing case and then fixed in the plan.
The table gives the case, its severity, the fix and the test, row, run or
fault that covers it, with its figure. "Core extracted" means the rows ran
on the extracted core with the other blocks from their schematics and the
routes between blocks estimated in the hand-written top. Where the covering
part belongs to the next step (the model, the other layouts, the top), the
table says so and ``signoff/pending`` lists that part.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - S2 joins two floating capacitors. On closing it draws its gate charge
       (about 1.7 fC at ff) from CTOP and X together, and X keeps 15/16 of
       the deficit. A dummy on X alone leaves about 15 Qg/32 on X each cycle,
       which is 2.3 to 2.6 mV of tm_diff at ff with low capacitance.
     - Injection is counted over a whole cycle. S2 has a half-size PHI2B
       dummy on CTOP and on X, and S1 a PHI1B dummy on CTOP. PHI1B and PHI2B
       are inverters driven by PHI1 and PHI2, so they lag at both edges.
     - Row tm_offset at every corner (core extracted). ``make crossings``
       (runs/crossings.txt): tm_diff at most 0.158 mV over the five
       crossings at VIN 0.2, 0.4 and 0.6 V. ``make ctop_dummy_removed``
       (runs/ctop_dummy_removed.txt, schematic): without S2's CTOP dummy
       tm_diff is -1.58 mV at tt and -2.16 mV at ff, DR1's arithmetic.
       Fault fault_s2_dummy_phase (DR12).
   * - DR2
     - medium
     - A 0.42 um dummy beside a 0.84 um switch falls in another nfet_01v8
       model bin, so its threshold drifts differently with temperature and it
       over-cancels by about 0.1 fC at ff, 125 C.
     - Every switch is two 0.42 um instances and every dummy one, so all
       seven devices share one bin.
     - Row tm_offset at ss (-40 C) and ff (125 C), core extracted. The ss,
       1.62 V, 125 C crossing (runs/crossings.txt, core extracted): tm_diff
       0.119 mV; no crossing exceeds 0.158 mV, under the 1 mV aim.
   * - DR3
     - medium
     - The pfet_01v8_lvt threshold falls to about 0.15 to 0.2 V at ff,
       125 C, so at VIN = 0.2 V the input pair can leave saturation, while
       with the well on VDD the tail keeps only 20 to 60 mV at ss, -40 C,
       VIN = 0.6 V.
     - Both input ends are budgeted at their own worst corner, and every
       buffer device keeps Vds - Vdsat of at least 50 mV.
     - ``make margin`` (runs/margin.txt) at tt, ss, ff, and the margin bench
       of ``make crossings`` (runs/crossings.txt): the least Vds - Vdsat is
       74 mV (the tail, ss with res and cap low, VIN 0.6 V). Loop bench at
       the crossings: phase margin at least 80.1 deg, DC gain at least
       65.0 dB. Rows range and phase_margin.
   * - DR4
     - medium
     - The route to the two centre C1 units and its coupling to C2 plates
       and to X add 6 to 10 fF to CTOP, which moves f-3dB by +2 to +4 %.
     - CTOP-to-X coupling counts on the CTOP side, and the budget on CTOP
       follows the floorplan (DR11).
     - ``make core_extracted`` (runs/core_extracted.txt): C(CTOP) 8.67 fF
       from the extracted netlist, of which 1.32 fF to X; with the devices
       (corecap bench) 9.37 fF at tt and 10.16 fF at ff. Row core_f3db on the
       extracted core: +0.93 to +1.03 %; row f3db core extracted.
   * - DR5
     - medium
     - The pole fit is steered by the first samples after the step: -3.4 %
       at 2 MHz with samples at the start of phi1, -13 % when the step lands
       in phi2.
     - The step comes at the start of phi1, samples are taken at the end of
       phi1, and the fit starts at the third share after the step.
     - Tests of the fit with a staircase lagged by one buffer pole (160 ns
       at 2 MHz) and with a step one cycle late; tuning row at 2 MHz.
       ``make twophase`` (runs/twophase.txt, core extracted, tt): the 2 MHz
       record fitted at the end of phi2 reads 0.017 % below the fit at the
       end of phi1, against 0.3 %.
   * - DR6
     - low
     - Junction leakage is a DC current that C1 carries back every cycle, so
       its error is I_leak / (C1 fs), about 0.5 mV at 125 C and 0.25 MHz.
     - The leakage error is budgeted below 0.3 mV with extracted junction
       areas.
     - ``make leakage`` (runs/leakage.txt): at ff, 0.25 MHz the leakage
       share of the clocked offset is 0.55 mV at 125 C with the core
       extracted (0.64 mV on the schematic) and 0.03 mV at 27 C. The budget
       is missed; cause and three attempts in core_leakage.rst, and the miss
       stands in ``signoff/pending``. Row range is met.
   * - DR7
     - medium
     - One C2 unit left unconnected fails no row (alpha = 14.5 moves f-3dB
       by +3.3 to +4 %), so it is no fault to plant.
     - The planted faults are one C1 unit left unconnected (f-3dB about
       -49 %) and S2's CTOP dummy on the wrong phase (DR12).
     - Fault fault_c1_unit, caught by row f3db at all three corners: -48.72 %
       on the schematic (runs/faults_schematic.txt), -47.91 % at ss with the
       core extracted (runs/faults.txt).
   * - DR8
     - medium
     - Only the core was to be drawn and checked, so the other layouts and
       the route from X to the buffer gate would stay unchecked estimates.
     - Every drawn cell gets DRC and LVS in a configuration of kind analog,
       and the top is assembled and routed in Magic Tcl.
     - signoff/kemscfilter_core.toml: DRC and LVS of the drawn core pass and
       it ends SIGNOFF PASS. The buffer, bias, clock generator and top are
       drawn in the next step; their configurations exist with no layout,
       and their rows stand in ``signoff/pending``.
   * - DR9
     - low
     - With a mean offset of about 3.5 mV and a 4 mV sigma, one of 80
       samples falls outside 15 mV with about 15 % chance.
     - The budget is abs(mean) + 3.75 sigma at most 15 mV, so sigma is at
       most 3 mV and each pair device is at least 30 um2.
     - Rows mc_offset and mc_f3db (40 samples at -40 and 125 C, core
       extracted). ``make mc300`` (runs/mc300.txt, core extracted): at ss,
       1.62 V, -40 C, 300 samples, mean -0.02 mV and sigma 2.79 mV, so
       abs(mean) + 3.75 sigma = 10.49 mV, worst sample 9.14 mV; at 125 C,
       100 samples, as the -40 C sigma left no reason for more: mean
       -0.30 mV, sigma 2.92 mV, 11.23 mV, worst sample 8.94 mV. mc_f3db at
       most +0.96 %.
   * - DR10
     - high
     - Once a block has its layout key the rows simulate its extraction, so
       a fault patched into the xschem leaf alone leaves the extracted core
       unchanged and is never caught.
     - A fault in a drawn block patches both its schematic and its layout
       script, and the fault's build remakes both.
     - Both circuit faults patch xschem/kemscfilter_core.sch and
       layout/kemscfilter_core.tcl with build "make netlist layout". Each
       was run before the core had its layout key
       (runs/faults_schematic.txt) and after (runs/faults.txt); see the
       figures under DR7 and DR12. The layout fault fault_layout_c1_via is
       caught by core_f3db: -47.39 % at ss, outside at all three corners (runs/faults.txt). The clock generator's fault comes with
       its layout in the next step.
   * - DR11
     - medium
     - C1 sits at the centre of the active field, so CTOP cannot come in
       over C1 only: the route and the devices give 7 to 10 fF against a
       6 fF budget, and a VSS shield does not lower it.
     - The budget on CTOP is 10 fF extracted, devices included. The switch
       row sits on the array's long edge nearest the C1 pair, CTOP takes the
       shortest way, and the phase lines cross CTOP and X only at the switch
       gates.
     - runs/core_extracted.txt: 8.67 fF of wiring on CTOP from the
       extracted netlist; with the switches' own junction and gate
       capacitance 9.37 fF at tt, 9.38 fF at ss and 10.16 fF at ff, which
       is 0.16 fF over at ff (layout_core_ctop_load.rst, and in
       ``signoff/pending``). PHI1 to CTOP is 0.020 fF after the redrawn
       switch row (layout_core_phase_coupling.rst).
   * - DR12
     - medium
     - Removing S2's CTOP dummy as the planted fault gives tm_diff of about
       -2.1 mV at ff against the 2 mV limit: caught by a hair, or not.
     - The planted fault drives S2's CTOP dummy from PHI2 in place of PHI2B;
       the missing dummy becomes a run that measures DR1's arithmetic.
     - Fault fault_s2_dummy_phase, caught by row tm_offset at all three
       corners: -4.43 mV at ff on the schematic (runs/faults_schematic.txt),
       -4.83 mV at ff with the core extracted (runs/faults.txt). The run
       without the dummy is under DR1.
   * - DR13
     - medium
     - "The buffer's input capacitance" had two readings, the raw gate
       capacitance (about 165 fF) and what the follower leaves after
       bootstrapping (10 to 20 fF); the raw one misstates core_f3db.
     - Defined once: the charge per volt that the closed-loop buffer into
       10 pF draws at INP half a clock period after a small step.
     - bufcap bench, ``make bufcap`` (runs/bufcap.txt, schematic): 40.8 fF
       at tt, 44.7 fF at ss, 37.4 fF at ff. The core bench loads X with the
       tt figure. The model's Cx takes it in the next step.
   * - DR14
     - low
     - The estimated loads are routes between blocks, outside any leaf, so
       the rows would drop them and be labelled extracted while those routes
       were never drawn.
     - Only wires inside a drawn cell lose their estimates; the estimates
       between blocks stay in the hand-written top until the top is drawn.
     - spice/kemscfilter.spice keeps its estimated route loads; the results
       in the README say "core extracted, top routes estimated". The
       comparison of each estimate with its extracted route and row
       top_f3db wait for the drawn top (next step, ``signoff/pending``).
