==========================================
kemscfilter design review of the plan
==========================================

1 Findings
==========

The plan was reviewed against the specification and the locked limits before
any circuit was entered, and again when the core was drawn (DR10 to DR14).
Each finding below was shown with a failing case and then fixed in the plan.
The table gives the case, its severity, the fix and the test, row, run or
fault that covers it, with its figure. "Leaves extracted" means the rows of
signoff/kemscfilter.toml, with the core, buffer, bias and clock generator
from their extracted layouts and the routes between blocks from the
estimates of the hand-written top, in the run recorded in
runs/signoff_runs.txt (revision 53099f6). "Top extracted" means row top_f3db
on the whole drawn top. "Core extracted" marks older runs, made when only
the core was drawn.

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
     - Row tm_offset at every corner, leaves extracted: at most +0.11 mV.
       ``make crossings`` (runs/crossings.txt, leaves extracted): tm_diff at
       most 0.17 mV over the five crossings at VIN 0.2, 0.4 and 0.6 V.
       ``make ctop_dummy_removed`` (runs/ctop_dummy_removed.txt, schematic):
       without S2's CTOP dummy tm_diff is -1.58 mV at tt and -2.16 mV at ff,
       DR1's arithmetic. Fault fault_s2_dummy_phase (DR12).
   * - DR2
     - medium
     - A 0.42 um dummy beside a 0.84 um switch falls in another nfet_01v8
       model bin, so its threshold drifts differently with temperature and it
       over-cancels by about 0.1 fC at ff, 125 C.
     - Every switch is two 0.42 um instances and every dummy one, so all
       seven devices share one bin.
     - Row tm_offset at ss (-40 C) and ff (125 C), leaves extracted. The
       ss, 1.62 V, 125 C crossing (runs/crossings.txt, leaves extracted):
       tm_diff 0.06 to 0.12 mV; no crossing exceeds 0.17 mV, under the 1 mV
       aim.
   * - DR3
     - medium
     - The pfet_01v8_lvt threshold falls to about 0.15 to 0.2 V at ff,
       125 C, so at VIN = 0.2 V the input pair can leave saturation, while
       with the well on VDD the tail keeps only 20 to 60 mV at ss, -40 C,
       VIN = 0.6 V.
     - Both input ends are budgeted at their own worst corner, and every
       buffer device keeps Vds - Vdsat of at least 50 mV.
     - ``make margin`` (runs/margin.txt, schematic, after the pair and
       load were split for the layout) at tt, ss and ff, and the margin
       bench of ``make crossings`` (runs/crossings.txt): the least Vds -
       Vdsat is 73.6 mV (the tail, ss with res and cap low, VIN 0.6 V).
       Loop bench at the crossings, buffer and bias extracted: phase margin
       at least 80.6 deg, DC gain at least 65.0 dB. Rows range,
       phase_margin and buffer_phase_margin.
   * - DR4
     - medium
     - The route to the two centre C1 units and its coupling to C2 plates
       and to X add 6 to 10 fF to CTOP, which moves f-3dB by +2 to +4 %.
     - CTOP-to-X coupling counts on the CTOP side, and the budget on CTOP
       follows the floorplan (DR11).
     - ``make core_extracted`` (runs/core_extracted.txt): C(CTOP) 8.67 fF
       from the extracted netlist, of which 1.32 fF to X. The model's
       capacitance deck (agree bench, leaves extracted) gives 12.0 fF on
       CTOP besides C1 at tt with the coupling to X counted there. Row
       core_f3db: +0.93 to +1.03 %; row f3db, leaves extracted: at most
       +1.02 %; row top_f3db: at most +1.11 %.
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
     - Fault fault_c1_unit, caught by row f3db at all three corners:
       -48.72 % on the schematic (runs/faults_schematic.txt), -47.94 % at ss
       with the leaves extracted (runs/signoff_runs.txt). ``make fault_model``
       (runs/fault_model.txt): under fault_s2_dummy_phase the model's own
       offset moves from -0.26 mV to +2.94 mV at tt, with the
       transistors' from -0.13 mV to +3.05 mV.
   * - DR8
     - medium
     - Only the core was to be drawn and checked, so the other layouts and
       the route from X to the buffer gate would stay unchecked estimates.
     - Every drawn cell gets DRC and LVS in a configuration of kind analog,
       and the top is assembled and routed in Magic Tcl.
     - Every cell is drawn by its Magic Tcl script and its configuration of
       kind analog passes DRC (KLayout and Magic) and LVS:
       kemscfilter_core, kemscfilter_buffer (with kemscfilter_bias),
       kemscfilter_clkgen and kemscfilter_top, each SIGNOFF PASS
       (runs/signoff_runs.txt). The rows run with every leaf extracted, and
       top_f3db on the whole extracted top: +0.83 to +1.11 %.
   * - DR9
     - low
     - With a mean offset of about 3.5 mV and a 4 mV sigma, one of 80
       samples falls outside 15 mV with about 15 % chance.
     - The budget is abs(mean) + 3.75 sigma at most 15 mV, so sigma is at
       most 3 mV and each pair device is at least 30 um2.
     - Rows mc_offset and mc_f3db (40 samples at -40 and 125 C, leaves
       extracted): worst offset -5.48 mV (125 C, sample 21); mean -0.52 mV
       and sigma 2.75 mV at -40 C, -0.73 mV and 2.75 mV at 125 C; worst
       f-3dB +0.90 %. ``make mc300`` (runs/mc300.txt, core
       extracted, before the buffer was drawn): at ss, 1.62 V, -40 C, 300
       samples, mean -0.02 mV and sigma 2.79 mV, so abs(mean) + 3.75 sigma =
       10.49 mV; at 125 C, 100 samples, mean -0.30 mV, sigma 2.92 mV,
       11.23 mV.
   * - DR10
     - high
     - Once a block has its layout key the rows simulate its extraction, so
       a fault patched into the xschem leaf alone leaves the extracted core
       unchanged and is never caught.
     - A fault in a drawn block patches both its schematic and its layout
       script, and the fault's build remakes both.
     - The circuit faults patch xschem/kemscfilter_core.sch and
       layout/kemscfilter_core.tcl, and fault_clkgen_tm patches
       xschem/kemscfilter_clkgen.sch and layout/kemscfilter_clkgen.tcl, each
       with build "make netlist layout". The core's faults were run before
       the core had its layout key (runs/faults_schematic.txt) and after
       (runs/faults.txt, runs/signoff_runs.txt). fault_clkgen_tm is caught
       by tm_offset at all three corners with the clock generator extracted:
       -395.6 mV at ss. The layout fault fault_layout_c1_via is caught by
       core_f3db at all three corners: -47.39 % at ss.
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
       capacitance 9.37 fF at tt and 10.16 fF at ff (corecap bench), and
       12.0 fF at tt with the coupling to X counted on CTOP (the model's
       capacitance deck). The budget is missed; about 3.5 fF of it is the
       per-unit contact overlap that every C2 unit carries too
       (layout_core_ctop_load.rst, layout_core_mim_top_contact.rst, and
       ``signoff/pending``). PHI1 to CTOP is 0.020 fF.
   * - DR12
     - medium
     - Removing S2's CTOP dummy as the planted fault gives tm_diff of about
       -2.1 mV at ff against the 2 mV limit: caught by a hair, or not.
     - The planted fault drives S2's CTOP dummy from PHI2 in place of PHI2B;
       the missing dummy becomes a run that measures DR1's arithmetic.
     - Fault fault_s2_dummy_phase, caught by row tm_offset at all three
       corners: -4.43 mV at ff on the schematic (runs/faults_schematic.txt),
       -4.84 mV at ff with the leaves extracted (runs/signoff_runs.txt). The
       run without the dummy is under DR1.
   * - DR13
     - medium
     - "The buffer's input capacitance" had two readings, the raw gate
       capacitance (about 165 fF) and what the follower leaves after
       bootstrapping (10 to 20 fF); the raw one misstates core_f3db.
     - Defined once: the charge per volt that the closed-loop buffer into
       10 pF draws at INP half a clock period after a small step.
     - bufcap bench: 40.8, 44.7 and 37.4 fF at tt, ss and ff on the
       schematic (runs/bufcap.txt), 45.0, 49.0 and 41.6 fF with the buffer
       extracted (runs/cx_attempts.txt). The core bench loads X with the
       closed buffer and bias from their schematics at its own corner, and
       the model takes the figure of its own corner from the bufcap deck as
       part of Cx. Row agreement, leaves extracted: at most
       -0.09 %. The total on X besides C2 is over the plan's 60 fF
       (core_x_load.rst, ``signoff/pending``).
   * - DR14
     - low
     - The estimated loads are routes between blocks, outside any leaf, so
       the rows would drop them and be labelled extracted while those routes
       were never drawn.
     - Only wires inside a drawn cell lose their estimates; the estimates
       between blocks stay in the hand-written top until the top is drawn.
     - ``make routes`` (runs/routes.txt): every estimate of the
       hand-written top covers its drawn route (the closest is VIN, 10.0 fF
       against 9.98 fF), so none was raised. The rows of
       signoff/kemscfilter.toml are leaves extracted, top routes estimated;
       row top_f3db on the whole extracted top: +0.83 to +1.11 %.

2 Findings on the built filter and on power-down
================================================

The built filter was reviewed with every row met on the drawn and extracted
design (DR15 to DR21), and the plan for power-down and the integration views
before it was drawn (DR22 and DR23). The figures below come from the runs
named beside them. Rows idd_pd, idd_pd_ff, vout_pd, wake_us and
clkgen_gap_cold are the project's own, in signoff/kemscfilter.toml and
signoff/kemscfilter_clkgen.toml, and are not in the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR15
     - low
     - The mismatch runs draw the kit's MIM model, 0.047 % sigma per
       10 x 10 um unit, about one sixth of the 0.28 % that the capacitance
       budget assumes, so mc_f3db never sees the budgeted ratio spread.
     - The datasheet (section 3) and mim_mismatch.rst name the simulated
       model. A seeded run draws the 32 units at 0.28 % on the extracted
       core's parasitics.
     - ``make mim_ratio_spread`` (runs/mim_ratio_spread.txt, a script
       reading the corecap bench of the extracted core): alpha sigma
       0.20 %, f-3dB sigma 0.20 %, worst of 80 draws +1.65 % at ff,
       3.35 % inside the window.
   * - DR16
     - low
     - The smallest gap sits at ff, 1.98 V, -40 C, which the corners of
       the clock generator's row do not reach.
     - A row of the project's own on the clock generator at ff and -40 C,
       at least 3 ns.
     - Row clkgen_gap_cold, clock generator extracted: 4.22 ns (runs/signoff_runs.txt).
   * - DR17
     - low
     - The comment beside the second stage gave it 16 times the load's
       W/L for equal Vgs. It carries 8 times the load's current at 16
       times its W/L, so it runs at half the load's current density.
     - The comment and buffer_systematic_offset.rst give the current
       densities. The first stage's gain of 50 to 65 divides the
       STAGE1 - MIRROR shift of -11.4 to +3.3 mV that this leaves.
     - ``make margin`` prints that shift (runs/margin.txt, schematic).
       Row tm_offset, leaves extracted: at most +0.64 mV (ff).
   * - DR18
     - low
     - With CLK stopped, junction leakage moves X: VOUT drifts by about
       13 mV/ms at ff, 125 C.
     - The datasheet (section 6) gives the drift, the minimum clock of
       0.25 MHz and EN low as the way to park the filter.
     - ``make clkstop`` (runs/clkstop.txt, leaves extracted): -0.71 mV/ms
       at tt and -13.2 mV/ms at ff with PHI2 held (CLK low), -0.25 and
       -4.59 mV/ms with PHI1 held (CLK high).
   * - DR19
     - low
     - The loop and margin benches biased IBIAS with 4 Mohm beside the
       5 uA sink, the fixture with 20 Mohm, so phase margin and headroom
       were judged at 4 to 6 % more current.
     - Every bench includes one IBIAS sink, benches/bias_sink.spice.
     - Row phase_margin, leaves extracted: 80.1 deg at ff, VIN 0.6 V. ``make margin``
       (runs/margin.txt, schematic): smallest Vds - Vdsat 77 mV (tail, ss,
       -40 C, VIN 0.6 V).
   * - DR20
     - low
     - Row atten reads the ideal sampled pole; what an ADC sees on VOUT was
       not measured. The core bench loaded X with the typical buffer input
       capacitance at every corner.
     - The tone bench also prints the attenuation of the whole VOUT
       waveform at 0.45 fs and of its image at 0.55 fs. The core bench
       loads X with the closed buffer and bias at its own corner.
     - Tone bench at tt, ss, ff (leaves extracted): VOUT 32.9 to 33.0 dB,
       image 34.8 to 34.9 dB below DC, against atten_db 29.7 dB. Row
       core_f3db: +0.88 to +1.09 %.
   * - DR21
     - low
     - Only an IBIAS of exactly 5 uA was simulated.
     - A run at 4 and 6 uA at every corner; the datasheet gives the range.
     - ``make ibias`` (runs/ibias.txt, leaves extracted): f-3dB +0.75 to
       +0.99 %, tm_diff at most 0.64 mV at 0.4 V, phase margin at least
       78.3 deg, supply 48.1 and 70.6 uA at tt. DR29 adds the rows run
       there since.
   * - DR22
     - high
     - Cutting only the diode's path in power-down leaves RB joining the
       pulled-up VBP to IBIAS, so the outside sink draws its 5 uA from VDD.
       The clock generator, held but powered, adds its own leakage.
     - IBIAS is separated from the diode and RB by a pass switch and
       clamped to VSS, VBP is pulled to VDD, and the power-down current is
       budgeted item by item (power_down_current.rst).
     - Rows idd_pd (tt, ss) and idd_pd_ff, leaves extracted: 0.002 uA at tt, 0.0001 uA at ss, 1.62 uA at ff. Fault
       fault_bias_pd_path (the pass switch's gate on VSS): 97 uA at tt and 20 uA at ss, caught.
   * - DR23
     - medium
     - Releasing the phases as soon as EN rises lets the starting buffer
       kick a floating X by 1 to 2 mV, which decays over about ten cycles.
     - The phases stay closed for an RC wake delay after EN rises, and the
       release waits for the next CLK rise, as TM's release does.
     - Row wake_us, leaves extracted: 1.39 to 1.64 us. The same bench at the ff, 1.62 V, 125 C crossing gives 1.26 us (runs/en_edges.txt). ``make en_edges``
       (runs/en_edges.txt): EN at eight points of a clock period at ff,
       1.98 V, -40 C: no overlap, smallest gap 4.21 ns, shortest phase pulse 496 ns, and with TM high the phases stay closed throughout.

3 Findings on power-down and the simulation settings
====================================================

With power-down built and every configuration at SIGNOFF PASS, the new
clock generator, bias and buffer circuits, their benches, records and
documents were reviewed again (DR27 to DR30), and the simulation settings
of the long benches were measured against tighter tolerances (DR26). The
figures below come from the runs named beside them, with every leaf
extracted unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR26
     - medium
     - The long benches ran at ngspice's default reltol of 1e-3 with
       ``.tran 2n``, which also capped the step at 2 ns. On the step bench
       at tt f-3dB read +0.906 % and the clocked offset -0.106 mV, against
       +0.869 % and -0.255 mV at reltol 1e-5, and each step run cost about
       120 s of CPU.
     - Every long deck sets reltol = 1e-4 and a maximum step of a twentieth
       of the clock period as deck parameters. Step runs at reltol 5e-5,
       pd at 1e-5 with a 4 ns step and the model's injection deck at 1e-5
       with a 2 ns step, because each missed its tolerance at 1e-4.
     - ``make accuracy`` (runs/accuracy.txt): every figure of the long
       benches at the old, new and reference settings. At the decks' settings every figure lies within its
       tolerance of the reference, the offsets within 0.013 mV (step at
       ff) and f-3dB within 0.002 points, where the old settings were up
       to 0.06 points and 0.37 mV off.
       CI: ``make signoff_runs`` (runs/signoff_runs.txt):
       signoff/kemscfilter.toml took 8 884 s of CPU against 11 905 s
       before, 7 012 s of it in the 85 step runs.
   * - DR27
     - low
     - After a supply ramp with EN tied high the wake delay was skipped,
       because the wake capacitor started discharged. X was never preset
       to VIN, and VOUT settled from 0 V over about 100 cycles.
     - A power-on node, charged from VDD through two long-L pfets into a
       gate capacitor, lags the supply and holds WAKE high through an lvt
       pfet while it lags, so the wake delay runs after the ramp as after
       EN rises (clkgen_wake_supply_ramp.rst).
     - ``make startup`` (runs/startup.txt): 10 us ramp at ff, 1.98 V,
       -40 C and ss, 1.62 V, 125 C with EN tied high, with EN and TM tied
       high, and with EN rising 20 us later. No overlap, smallest gap
       4.22 ns, shortest phase pulse 488 ns. With EN tied high the phases
       open 13.5 and 19.5 us after the ramp starts and VOUT is within 1 mV
       of VIN from 6.6 and 8.5 us. Rows idd_pd and wake_us unchanged
       (idd_pd 0.002 uA at tt, idd_pd_ff 1.62 uA, wake_us 1.39 to 1.64 us).
   * - DR28
     - low
     - The datasheet gave the bias's return after EN as the 80 ns of RB
       and CF alone. With the gates of the ten current sources VBP settles
       over microseconds.
     - The wake bench prints VBP's error against its final value at the
       phase release and 1 us after EN, and the datasheet gives these.
     - Wake bench in the sign-off run (runs/signoff_runs.txt): VBP 0.23, 0.48 and 0.11 mV
       above its final value at the release (tt, ss, ff) and 10.6, 23.5
       and 5.3 mV above it 1 us after EN.
   * - DR29
     - low
     - The datasheet said every row holds at IBIAS 4 and 6 uA, but only
       the step at 1 MHz, test mode, supply and the loop had been run there.
     - range, tuning, atten, idd_pd, vout_pd and wake_us are run at 4 and
       6 uA at every corner too, and the datasheet names exactly the rows
       that were run and those that were not (mismatch, noise, agreement,
       thd).
     - ``make ibias`` (runs/ibias.txt): f-3dB +0.75 to +0.99 % including
       0.25 and 2 MHz at every corner, range at most -1.06 mV, tm_offset
       at most +0.64 mV, atten 29.7 dB, phase margin at least 78.3 deg,
       idd_pd_ff 1.62 uA, wake_us at most 1.78 us.
   * - DR30
     - low
     - Three statements were stale: the test-mode section gave 0.11 mV
       for tm_offset against the sign-off run's 0.20 mV, the comment
       beside the wake preset said that a short power-down still gets the
       whole delay, and runs/README.md did not explain the revision
       06d046c+changes. The README and datasheet gave different heights
       for the clock generator.
     - The test-mode section takes tm_offset from the sign-off run, the
       comment gives what a 5 ns EN low pulse does (WAITING falls 0.9 ns
       after EN rises at tt, extracted, so the phases open on the next CLK
       rise with no RC delay), runs/README.md explains every "+changes"
       revision that a record still carries (routes.txt was made again at
       bc5faba), and both documents give the clock generator's GDS box,
       214.8 x 26.2 um.
     - Reading of the datasheet, README, runs/README.md and the clock
       generator's schematic.

4 Findings on the plan of the second-order variant
==================================================

The plan of kemscfilter2 (two cores in cascade, architecture section 11)
was reviewed before it was built. DR24 and DR25 below are the findings
that changed it. The figures come from the runs named beside them, with
every leaf extracted and the top routes estimated unless the entry says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR24
     - medium
     - The single-pole tone schedule settles 100 cycles for each DC level
       and 80 before the DFT, which suits a 16-cycle pole. kemscfilter2's
       slow pole has a 42-cycle time constant, and the ideal two-section
       filter through that schedule reads a DC gain of 0.888 and atten2
       from 57.4 to 61.1 dB depending on the tone's phase (59.74 dB true).
     - benches/tone2.sp starts every node at 0.3 V in test mode, holds
       150 clocked cycles, then steps VIN to 0.4 V and starts the tone at
       once, and opens the 20-cycle DFT window 400 cycles later. The mean
       of the window's samples gives the second DC level. The post script
       (``post tone2``) is tested on the ideal two-section response.
     - Tests of the post script (tests/test_post2.py): atten_db within
       0.05 dB of the sampled response (59.74 dB) at four tone phases, and
       of its own at a ratio error of -5 and +5 %, dc_gain within 1e-4 of
       one (1.2e-4 at +5 %), a single pole read as 29.7 dB. Row atten2 at every corner
       (signoff/kemscfilter2.toml); 59.67 dB at tt (runs/kemscfilter2_typical.txt).
   * - DR25
     - medium
     - Repeating every row of the specification on kemscfilter2 (80
       mismatch samples, tuning, longer tone runs) and adding the
       power-down rows would take CI from about 21 to about 45 minutes wall
       on 8 cores.
     - kemscfilter2's models configuration runs only the rows that measure
       the variant (f3db2 at every corner and tuning2 at tt, atten2,
       range2 and tm_offset2 at every corner, and the clock generator's
       gap and dead time with both switch rows), its analog configuration
       top_f3db2 on the whole drawn cell. Rows that measure only the
       shared leaves (phase margin, noise, supply) are not repeated. The
       2 x 40 mismatch samples are a recorded run, which the README and
       datasheet name as such.
     - ``make kemscfilter2_mc`` (runs/kemscfilter2_mc.txt): offset at most
       +6.83 mV (-40 C, sample 25, sigma 2.84 mV), f-3dB at most +1.02 %
       (125 C, sample 29). ``make signoff_runs`` (runs/signoff_runs.txt,
       revision 75baded, each configuration alone): kemscfilter2.toml
       421 s wall and 2 608 s CPU, kemscfilter2_top.toml 95 s and 280 s,
       against 1 059 s and 7 501 s for kemscfilter.toml.

The plan estimated that the core's VIN-side dummy on the wrong phase (PHI1
in place of PHI1B) would leave about 7/16 of S1's gate charge on XA each
cycle, about 1.9 mV of tm_offset2 at ff, too close to the 2 mV limit for a
planted fault. The variant run ``make vin_dummy_phase``
(runs/vin_dummy_phase.txt) does not bear that out: tm_offset2 reads
+1.12 mV on the variant against +1.11 mV on the product at ff, and +0.19
against +0.29 mV at tt. XA holds the 6 pF of C2, so even the whole gate
charge of a 0.42 um dummy (under 1 fC) moves it by only about 0.1 mV. The
dummy is kept, because it makes core B's S1 cancel over a cycle as S2
does, but its phase is not what holds tm_offset2 in its limit. No variant
without the dummy was run.
