# Runs outside CI

Each `.txt` file here is written by the make target of the same name (see
the Makefile, section "Runs outside CI"), except where its first line says
otherwise. The first line names the target and the revision. A revision
with "+changes" had uncommitted edits in xschem/, spice/, benches/, layout/,
kemscfilter/ or signoff/ when the run started. For the files in this folder
those edits were, as read back from git against the later commits:

- 20e086c+changes (bufcap, core_extracted, faults, twophase): the junction
  bench and its [[bench]] entry, and a comment in benches/core.sp, all
  committed in 3855e7b; no circuit or layout edit.

The netlists differ between the files, as the cells were drawn one after
another. A command line with `--schematic` ran every cell from its
schematic.

- Every cell from its schematic: clkgen, faults_schematic and
  ctop_dummy_removed (made before the core was drawn), and margin, whose
  command line runs the schematic (rerun after the buffer's input pair and
  load were split for the layout).
- Core extracted, the buffer, bias and clock generator from their
  schematics: bufcap, core_extracted, faults, leakage, mc300 and twophase.
- Core extracted alone: mim_ratio_spread.
- Every leaf extracted, the first drawn clock generator: cx_attempts
  (revision c1d5ac0; its two variant patches were committed in the next
  revision, 77a0c3d, unchanged). The clock generator plays no part in its
  bufcap runs, and its agree run is repeated in curves.
- Every leaf extracted, before the EN pin (revision 53099f6): curves,
  crossings and fault_model.
- Every leaf extracted, with the EN pin and the drawn clock generator with
  its wake delay (the revision on each file's first line): model and
  clkstop.
- Every leaf extracted, with the power-on hold in the clock generator and
  the phase route estimates at 20 fF, before the core gained its VIN-side
  dummy: routes, ibias, accuracy except its group second (whose core bench
  runs the extracted core with the buffer and bias from their schematics)
  and startup, whose benches ramp VDD from 0 V.
- Every leaf extracted, with the core's VIN-side dummy: signoff_runs
  (every configuration, kemscfilter2's included) and the kemscfilter2
  records of the next two items.
- The drawn kemscfilter2 and the leaves at the revision in its first line:
  routes2, the hand-written second-order top's estimates against its
  extracted routes.
- kemscfilter2 with every leaf extracted and the routes of its hand-written
  top estimated, at the revision in each first line: kemscfilter2_typical,
  kemscfilter2_mc (the specification's mismatch conditions, through
  benches/mc2.toml), model2 (the agree2 bench), curves2 (whose step and
  response figures are doc/kemscfilter2_step.png and
  doc/kemscfilter2_response.png) and vin_dummy_phase (the test-mode bench
  on the product and on a copy whose core has its VIN-side dummy on PHI1).
- The clock generator with EN alone, at the revision in its first line:
  clkgen_pd (its command lines with `--schematic` run the schematic, the
  others the extracted cell) and en_edges (extracted cell).
- The buffer and bias with EN on their schematics, made before they were
  drawn: bias_buffer_pd (its loop runs the extracted cells).
- The clock generator alone, extracted or from its schematic as each
  command line and the cells.spice line after it say: clkgen2_load, with
  the one-row load of benches/clkgen.sp beside the two-row load of
  benches/clkgen2.sp. Its phases2 runs simulate the whole kemscfilter2 with
  every leaf extracted and its routes estimated. The clock generator has no
  resistor or capacitor in its delay path, so the crossings with res and
  cap low or high read as ss at -40 C and ff at 125 C. The record names a
  scratch configuration, build/runs/kemscfilter2_clock.toml, that appended
  the clock generator's rows and bench to signoff/kemscfilter2.toml. They
  were moved into signoff/kemscfilter2.toml unchanged afterwards, so
  `make clkgen2_load` now reads that file.

`signoff sim` judges a row at every corner that it runs, whatever corners
the row names. In ibias.txt the line "row idd_pd, missed" is the ff figure
(1.62 uA), which the row idd_pd_ff judges against its 3 uA; idd_pd at tt
and ss is 0.002 uA at most.

signoff_runs.txt holds the verbose output of `signoff run` on every
configuration, with the wall and CPU time of each, and is the source of the
figures in the datasheet.

accuracy.txt holds the long benches at three simulator settings: the old
ones (reltol = 1e-3 and a 2 ns maximum step, which `.tran 2n` gave before
the decks set their own), the decks' own (listed at the top of the file)
and a reference (reltol = 1e-5 and 2 ns). Every bench runs at tt, step and
pd at ss and ff as well, and thd carries the model's injection deck. Each
figure is given at the three settings with the new figure less the
reference, its tolerance and the verdict, and cpu_s is ngspice's CPU time
of the run. The first full run (revision 3d7f5ca, before the power-on
hold, every deck at reltol = 1e-4 and tper/20) missed three tolerances:
step's clocked offset at ff (0.026 mV from the reference), pd's power-down
current (1.5 % low at tt and 21 % at ss) and thd_db (7.8 dB). The step
deck was then set to reltol = 5e-5, pd to 1e-5 with a 4 ns step and the
injection deck to the reference settings. The full record was made again at ca7ac06, on the
design with the power-on hold, and there the wake bench's vbp_1us_mv
missed by 0.027 mV. The step deck was then moved to reltol = 7e-5, which costs about 20 % less
CPU time than 5e-5 (single
runs at ff outside the record gave the offset 0.021 mV from the reference
at 1e-4, whether the step was 50 or 25 ns, and 0.013 mV at 7e-5) and the
wake deck to a maximum step of tper/50. The new runs in the file were
repeated at cf182f5 with `make accuracy ACCURACY_SETTINGS=new`, against
the old and reference runs of ca7ac06, which have the same netlists and do
not read the decks' defaults. The three settings ran while other
simulations shared the eight cores, the old and reference runs under a
heavier load than the new ones, so cpu_s compares only roughly. Three step
runs at tt made side by side on an otherwise idle machine, outside the
record, took 119 s at the old settings, 67 s at reltol = 1e-4 and 85 s at
5e-5, and three at ff took 64 s at 1e-4 and 70 s at 7e-5. Note that thd_db is not settled at the reference either: one thd
run at reltol = 1e-6 and 2 ns, made with signoff sim outside the record,
gave -105.6 dB against -102.8 dB, both far below the -60 dB stretch limit.

signoff_runs.txt (revision 75baded) ran the test-mode benches at their
earlier schedules of 150 clocked cycles (kemscfilter) and 180
(kemscfilter2). They now run 100 and 150, and testmode_schedule.txt gives
both schedules of both benches at every corner and input
(`make testmode_schedule`). The datasheet takes the test-mode rows from
it.

The step and corners groups of accuracy.txt ran the step bench's earlier
record of 40 cycles before the step and 100 after. The bench now runs 20
and 80, to keep CI in its time with kemscfilter2's configurations, and
step_schedule.txt gives both schedules at every corner on the same
netlists (`make step_schedule`).

The group "second" of accuracy.txt holds kemscfilter2's step and tone at
tt, made at its own revision (each group's revisions are printed) with
`make accuracy ACCURACY_SIMULATE=second`, after the core gained its
VIN-side dummy. The other groups were made before that change.
