# kemscfilter

kemscfilter is a clock-tunable single-pole switched-capacitor low-pass filter on
SKY130 1.8 V devices. It conditions the current-sense telemetry of a
power-management chip ahead of its housekeeping ADC. C1 samples VIN on phi1
and shares its charge with C2 on phi2, and a two-stage Miller follower copies
the shared node X to VOUT, which drives 10 pF. With alpha = C2/C1 = 15 the
cutoff is

    f-3dB = (fclk / 2 pi) acos(1 - 1/(2 alpha (1 + alpha)))

which is 10 275 Hz at a 1 MHz clock. The cutoff depends only on the clock
and the drawn capacitor ratio, and the design has no trim. EN low powers the
filter down to leakage, with VOUT held low and X tracking VIN.

kemscfilter2 is the second-order variant, a second top cell of the same
leaves: two cores in cascade with no buffer between them, so every step is
still a charge share and the DC gain is exactly one. It has the same pins
and no current source of its own, a cutoff of 3 704.7 Hz at 1 MHz and a 0.45 fs tone
59.74 dB below DC, against 29.72 dB for kemscfilter. `make views` writes
the integrator's GDS, LEF and netlists of both.

## 1 Block diagram

    CLK --+                       PHI1 PHI1B PHI2 PHI2B
    TM  --+--> [clkgen] -----------+----------+
    EN  --+                        |          |
    VIN ---------> [core: S1 + dummy --CTOP(C1)-- S2 + 2 dummies --X(C2)] --> [buffer] --> VOUT (10 pF)
                                                                                 ^
    IBIAS (5 uA drawn) --> [bias] --------------- VBP ---------------------------+

EN also reaches the bias and the buffer.

kemscfilter2 uses the same four leaves, with the core twice. S1 of core B
joins XA to CTOPB on phi1, and the core's VIN-side dummy sits on XA there.

    CLK, TM, EN --> [clkgen] --> PHI1 PHI1B PHI2 PHI2B, to both cores
    VIN --> [core A: C1A, C2A] --XA--> [core B: C1B, C2B] --XB--> [buffer] --> VOUT (10 pF)
    IBIAS --> [bias] -- VBP --> [buffer]

The leaf cells are xschem schematics in `xschem/`, each drawn by a Magic Tcl
script in `layout/`. The top level `spice/kemscfilter.spice` is written by
hand with estimated wire loads on the nets between the blocks, and the top
cell is drawn by `layout/kemscfilter.tcl`, and likewise
`spice/kemscfilter2.spice` and `layout/kemscfilter2.tcl` for the variant.
The datasheet is `doc/datasheet.md`, with kemscfilter2 in its section 11.

| Cell | Ports | Contents |
|------|-------|----------|
| kemscfilter_clkgen | CLK TM EN PHI1 PHI1B PHI2 PHI2B VDD VSS | clock gate on EN, cross-coupled NOR2 pair with long-L delay inverters, hold gating from TM and EN, phase drivers and complement inverters, RC wake delay with a release latched on a CLK rise, power-on hold of the wake delay |
| kemscfilter_core | VIN X PHI1 PHI1B PHI2 PHI2B VSS | S1 and S2 of two 0.42 um fingers each, four half-size dummies, C1 = 2 and C2 = 30 MIM units, 28 dummy units |
| kemscfilter_buffer | INP INN OUT VBP EN VDD VSS | pfet_01v8_lvt pair (W L = 30 um2 a side, common centroid), nfet_01v8_lvt mirror load, nfet_01v8_lvt second stage, Miller Cc of 4.8 pF with a nulling resistor, power-down pull-downs on STAGE1 and OUT |
| kemscfilter_bias | IBIAS EN VBP VDD VSS | PMOS diode and an RC filter on VBP, IBIAS pass switch and clamp, VBP pull-up for power-down |
| kemscfilter | VIN VOUT CLK TM EN IBIAS VDD VSS | the four leaves and the routes between them |
| kemscfilter2 | VIN VOUT CLK TM EN IBIAS VDD VSS | the four leaves with the core twice, and the routes between them |

The buffer's inverting input INN is a port of its own so that the loop-gain
bench can break the loop. The top level ties INN to OUT beside the buffer.

## 2 What sets this design apart

Charge injection is cancelled over a whole clock cycle, not only at the
opening edge. S2 joins two floating capacitors, so it draws its gate charge
from both when it closes and returns it to both when it opens. It has a
half-size dummy on CTOP and another on X, and S1 has one on either side,
because in kemscfilter2 core B's S1 joins two floating nodes too. All eight
devices are 0.42 um instances in one model bin, and the dummies are driven by
complements that lag their phases at both edges. Every parasitic on CTOP and X
(junctions, the buffer gate, the wire to it) is counted in alpha, because no
trim takes it out later.

## 3 Results

The table follows section 4 of the datasheet. Each figure is the worst over
the corners that its row names: tt (1.80 V, 27 C), ss (1.62 V, -40 C, res
and cap high) and ff (1.98 V, 125 C, res and cap low). They come from one
`signoff run` of each configuration at revision 75baded (`make
signoff_runs`, runs/signoff_runs.txt), and every configuration ends SIGNOFF
PASS. The test-mode rows (range, tm_offset, range2, tm_offset2) are taken
from runs/testmode_schedule.txt instead, the test-mode benches at their
present, shorter schedule on the same netlists, because that record was
run after them. Against the sign-off record's longer schedule they differ
by at most 0.005 mV (kemscfilter) and 0.024 mV (kemscfilter2). "Leaves extracted" means that the core, buffer, bias and clock
generator are simulated from their extracted layouts and the routes between
them from the estimates of the hand-written top, each at least its drawn
route (runs/routes.txt). "Top extracted" is the whole drawn top cell,
extracted flat.

| Row | Limit | Typical (tt) | Worst | Where | Netlist |
|-----|-------|--------------|-------|-------|---------|
| f3db, f-3dB against the equation, 1 MHz | within 5 % | +0.87 % | +0.98 % | ff | leaves extracted |
| top_f3db, the same on the whole drawn top | within 5 % | +0.94 % | +1.06 % | ff | top extracted |
| tuning, 0.25 and 2 MHz, typical corner only | within 5 % | +0.87 %, +0.87 % | +0.87 % | tt, 0.25 MHz | leaves extracted |
| atten, 0.45 fs tone below DC, 1 MHz | at least 27 dB | 29.7 dB | 29.7 dB | ff | leaves extracted |
| range, clocked offset at VIN 0.2 and 0.6 V | within 15 mV | -0.43 mV, -0.20 mV | -0.95 mV | ff, 0.2 V | leaves extracted |
| tm_offset, test-mode less clocked offset at 0.4 V | within 2 mV | +0.23 mV | +0.61 mV | ff | leaves extracted |
| mc_offset, 40 samples at ss, 1.62 V, -40 and 125 C | within 15 mV |  | -5.30 mV | 125 C, sample 11 | leaves extracted |
| mc_f3db, the same samples | within 5 % |  | +0.93 % | 125 C, sample 29 | leaves extracted |
| phase_margin, VIN 0.2 and 0.6 V into 10 pF | at least 55 deg | 84.7 deg, 84.5 deg | 80.1 deg | ff, 0.6 V | leaves extracted |
| supply, 1.8 V, 1 MHz, typical corner only | at most 100 uA | 59.4 uA | 59.4 uA | tt | leaves extracted |
| noise, 10 Hz to fs/2, 125 C, 0.25 and 2 MHz (estimate) | at most 200 uV rms | 37.2 uV, 62.9 uV | 64.3 uV | ff, 2 MHz | model, parameters from the leaves extracted |
| agreement, model f-3dB less transistor f-3dB, 1 MHz | within 2 % | -0.06 % | -0.10 % | ss | model against leaves extracted |
| thd (stretch), 5 kHz, 0.3 Vpp at 0.4 V, 1 MHz | at most -60 dB | -98.7 dB | -85.8 dB | ff | model |
| core_f3db, the core alone with ideal phases | within 5 % | +0.98 % | +1.09 % | ff | core extracted, buffer load from its schematic |
| buffer_phase_margin, buffer and bias alone | at least 55 deg | 84.7 deg, 84.5 deg | 80.1 deg | ff, 0.6 V | buffer and bias extracted |
| clkgen_gap, smallest non-overlap gap, 1 MHz | at least 3 ns | 6.63 ns | 5.96 ns | ff | clock generator extracted |
| clkgen_gap_cold (own row), the same at ff, 1.98 V, -40 C | at least 3 ns |  | 4.22 ns | ff, -40 C | clock generator extracted |
| idd_pd (own row), VDD current with EN low, tt and ss | at most 1 uA | 0.002 uA | 0.002 uA | tt | leaves extracted |
| idd_pd_ff (own row), the same at ff, 125 C | at most 3 uA |  | 1.62 uA | ff | leaves extracted |
| vout_pd (own row), VOUT with EN low | within 10 mV | 0.0006 mV | 1.16 mV | ff | leaves extracted |
| wake_us (own row), EN rising to VOUT settled within 1 mV | at most 10 us | 1.41 us | 1.64 us | ss | leaves extracted |

The rows of kemscfilter2 are the project's own (signoff/kemscfilter2.toml
and signoff/kemscfilter2_top.toml, from the same records), with the
specification's limits where a row applies unchanged. Rows that measure only
the shared leaves (phase margin, noise, supply) are not repeated. Its
mismatch is a recorded run and not a CI row, because 80 samples of its
longer step record would take CI past its time budget: 40 samples at ss,
1.62 V, at -40 and at 125 C give an offset of at most +6.83 mV (sigma
2.84 mV) and f-3dB at most +1.02 % against the equation (`make
kemscfilter2_mc`, runs/kemscfilter2_mc.txt).

| Row | Limit | Typical (tt) | Worst | Where | Netlist |
|-----|-------|--------------|-------|-------|---------|
| f3db2, f-3dB against the second-order equation, 1 MHz | within 5 % | +1.01 % | +1.11 % | ff | leaves extracted |
| top_f3db2, the same on the whole drawn kemscfilter2 | within 5 % | +1.07 % | +1.18 % | ff | top extracted |
| tuning2, 0.25 and 2 MHz, typical corner only | within 5 % | +1.03 %, +1.01 % | +1.03 % | tt, 0.25 MHz | leaves extracted |
| atten2, 0.45 fs tone below DC, 1 MHz | at least 57 dB | 59.67 dB | 59.67 dB | ff | leaves extracted |
| range2, clocked offset at VIN 0.2 and 0.6 V | within 15 mV | -0.47 mV, -0.23 mV | -1.46 mV | ff, 0.2 V | leaves extracted |
| tm_offset2, test-mode less clocked offset at 0.4 V | within 2 mV | +0.28 mV | +1.11 mV | ff | leaves extracted |
| clkgen2_gap, smallest gap with both switch rows, 1.98 V, -40 C | at least 3 ns |  | 4.36 ns | ff, -40 C | clock generator extracted |
| clkgen2_dead, longest gap with both switch rows, 1.62 V, 125 C | at most 12 ns |  | 11.30 ns | ss, 125 C | clock generator extracted |

The area of kemscfilter is 225.7 x 168.5 um (38 021 um2), and that of
kemscfilter2 225.7 x 250.9 um (56 633 um2).

The noise figure is an estimate from .noise plus kT/C, and says so in its
bench, because ngspice has no periodic noise analysis. The thd row is a
stretch row. Its figure is the model's alone. The model holds the
capacitance on CTOP and X at one value, so the figure leaves out the
distortion of their voltage dependence and is not the filter's own
distortion, which has not been measured on transistors. Each of the planted
faults is caught at every corner that its
row runs: one C1 unit open (f3db, -48.0 % at ss), S2's CTOP dummy on PHI2
(tm_offset, -4.23 mV at ff), the hold of phase 2 tied off so that TM forces
PHI1 only (tm_offset, -395 mV at ss), the bias's pass switch left closed in
power-down (idd_pd, 97 uA at tt and 20 uA at ss) and a missing via on one C1
unit (core_f3db, -47.4 % at ss), and in kemscfilter2 core B's VIN taken from
VIN in place of XA (f3db2, +180 % at tt). Three budgets of the
plan are missed while the rows that they protect are met (datasheet,
section 12), and `signoff/pending` lists them.

## 4 Use

The project needs `signoff`, the sign-off command installed on this machine,
with xschem, ngspice 45, Magic, Netgen, KLayout and the SKY130 kit in
`$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the pending list.

On a fresh machine two commands do all the set-up. The first runs the main
job at the typical corner (the step and tone benches on the filter with
every leaf extracted, printing f-3dB and the attenuation, and a plot of the
step response with the fitted pole in `build/step_response.png`), and the
second passes the tests (pytest, then `signoff run` on every configuration
in `signoff/` side by side, each log printed in turn with its wall and CPU
time).

    make main
    make test

Other targets are `make netlist` (leaf netlists from xschem into
`build/netlist/`, and each top without its estimated wire loads as its
LVS view), `make layout` (the drawn cells into `build/layout/`),
`make pictures` (the picture of each drawn cell under `doc/`),
`make margin` (the buffer's headroom at the corners and crossings) and
`make views` (the GDS and Magic's LEF abstract of each top, its extracted
netlist and its schematic netlist, in `build/views/`; datasheet, section
10).

The configurations in `signoff/` are:

| Configuration | Kind | Judges |
|---------------|------|--------|
| kemscfilter.toml | models | every row of the specification on the whole filter, leaves extracted, top routes estimated; the model rows; the project's power-down rows idd_pd, idd_pd_ff, vout_pd and wake_us; four planted faults |
| kemscfilter_core.toml | analog | the drawn core: DRC, LVS, extraction, row core_f3db and the layout fault |
| kemscfilter_buffer.toml | analog | the drawn buffer and bias: DRC, LVS, extraction, row buffer_phase_margin |
| kemscfilter_clkgen.toml | analog | the drawn clock generator: DRC, LVS, extraction, row clkgen_gap with the switch row's gates as its load, and the project's row clkgen_gap_cold at ff and -40 C |
| kemscfilter_top.toml | analog | the whole filter drawn and extracted flat: DRC, LVS, the LEF abstract, row top_f3db |
| kemscfilter2.toml | models | kemscfilter2's own rows, leaves extracted, top routes estimated: f3db2 at every corner, tuning2 at tt, atten2, range2, tm_offset2, and the clock generator's clkgen2_gap and clkgen2_dead with both switch rows; one planted fault |
| kemscfilter2_top.toml | analog | the whole kemscfilter2 drawn and extracted flat: DRC, LVS, the LEF abstract, row top_f3db2 |

### Runs outside CI

Each is a make target that writes the figures and the command that made
them, with the revision, to a file under `runs/` (see `runs/README.md`).
They take from minutes to about an hour (mc300) on 8 cores.

| Target | File | What it runs |
|--------|------|--------------|
| signoff_runs | runs/signoff_runs.txt | `signoff run -v` on every configuration, with its time; the figures of the datasheet |
| crossings | runs/crossings.txt | step, testmode, loop, clkgen and margin at ss 1.62 V 125 C; ff 1.62 V 125 C; ff 1.98 V -40 C; ss with res and cap low; ff with res and cap high |
| curves | runs/curves.txt | step at 0.25 to 2 MHz and a tone sweep at 1 MHz, typical; the datasheet's curves |
| curves2 | runs/curves2.txt | kemscfilter2 at tt and 1 MHz: the step, a tone sweep and the model's agreement bench; its step and magnitude response figures in doc/ |
| model | runs/model.txt | the model benches noise, agree and thd at tt, ss and ff with the CPU time of each |
| routes | runs/routes.txt | each estimated wire load of the hand-written top against its drawn route |
| cx_attempts | runs/cx_attempts.txt | the load on X, and two buffer variants that would lower it |
| fault_model | runs/fault_model.txt | the agree bench on the design and on a copy with the planted S2 dummy fault |
| leakage | runs/leakage.txt | leak bench, and the clocked offset at ff, 0.25 and 1 MHz, 27 and 125 C, on the schematic and with the core extracted |
| mc300 | runs/mc300.txt | 300 mismatch samples of the step bench at ss, 1.62 V, -40 C and 100 at 125 C, with mean, sigma and abs(mean) + 3.75 sigma |
| twophase | runs/twophase.txt | one 2 MHz step record fitted at the end of phi1 and at the end of phi2 |
| core_extracted | runs/core_extracted.txt | core and corecap benches on the schematic and the extracted core, and C(CTOP) and C(X) from the extracted netlist |
| bufcap | runs/bufcap.txt | the buffer's input capacitance on the schematic |
| ibias | runs/ibias.txt | step at 0.25, 1 and 2 MHz, testmode at VIN 0.2, 0.4 and 0.6 V, supply, loop, tone, pd and wake at an IBIAS of 4 and 6 uA, every corner |
| clkstop | runs/clkstop.txt | VOUT's drift with CLK stopped low (PHI2 held) and high (PHI1 held), tt and ff |
| mim_ratio_spread | runs/mim_ratio_spread.txt | corecap on the extracted core, then 80 seeded draws of the 32 MIM units at 0.28 % and 0.047 % sigma per unit |
| bias_buffer_pd | runs/bias_buffer_pd.txt | buffer and bias with EN low, item by item, and the wake at tt, ss, ff and ff at 1.62 V; the pass switch candidates; the loop on the extracted cells; the power-down bench on a copy with the planted pass switch fault |
| faults | runs/faults.txt | the planted faults, recorded when only the core was drawn |
| ctop_dummy_removed | runs/ctop_dummy_removed.txt | testmode on a copy whose S2 has no CTOP dummy |
| clkgen_pd | runs/clkgen_pd.txt | the clock generator's VDD current with EN = 0 and its wake delay at the corners and crossings, schematic and extracted |
| en_edges | runs/en_edges.txt | EN falling and rising at eight points of a clock period, TM low and high, ff 1.98 V -40 C, extracted clock generator |
| accuracy | runs/accuracy.txt | every long bench at tt, and step and pd at every corner, at the old settings (reltol 1e-3, 2 ns), the decks' own and a reference (reltol 1e-5, 2 ns), figure by figure with the CPU time of each run |
| testmode_schedule | runs/testmode_schedule.txt | testmode and testmode2 at every corner and at VIN 0.2, 0.4 and 0.6 V, with their present schedules (100 and 150 clocked cycles) and the earlier ones (150 and 180) |
| step_schedule | runs/step_schedule.txt | the step bench at every corner with its record of 20 cycles before the step and 80 after, and with the earlier 40 and 100 |
| kemscfilter2_typical | runs/kemscfilter2_typical.txt | kemscfilter2's step and tone at tt, with each core's ratio from the fitted recursion |
| kemscfilter2_mc | runs/kemscfilter2_mc.txt | kemscfilter2's mismatch: 40 samples of the step at ss, 1.62 V, at -40 and 125 C each, every sample with mean, sigma and worst |
| model2 | runs/model2.txt | the agree2 bench at tt, ss and ff: kemscfilter2's model against its transistor step |
| routes2 | runs/routes2.txt | each estimated wire load of spice/kemscfilter2.spice against its drawn route |
| vin_dummy_phase | runs/vin_dummy_phase.txt | kemscfilter2's test mode at tt, ss and ff on the product and on a copy whose core has its VIN-side dummy on PHI1 |
| startup | runs/startup.txt | a 10 us supply ramp with EN tied high, with EN and TM tied high, and with EN rising 20 us later, at ff 1.98 V -40 C and ss 1.62 V 125 C |
| clkgen2_load | runs/clkgen2_load.txt | clkgen and clkgen2 at tt, ss, ff and the crossings, schematic and extracted; clkgen2 with 40 to 100 fF phase routes at ss 1.62 V 125 C; phases2 at ss 1.62 V 125 C and ff 1.98 V -40 C |

## 5 Benches

Each bench is a plain ngspice deck in `benches/`. The whole-filter benches
share `benches/fixture.spice`, which feeds VIN through 1 kohm and CLK and TM
through 100 ohm, draws IBIAS with a 5 uA source in parallel with 20 Mohm and
loads VOUT with 10 pF. The kemscfilter2 benches share
`benches/fixture2.spice`, the same sources and loads around kemscfilter2.

| Bench | Prints | Rows |
|-------|--------|------|
| step | f3db_hz, f3db_err_pct, offset_mv, alpha, gap_ns, dead_ns | f3db, tuning, mc_offset, mc_f3db |
| tone | dc_gain, atten_db, and as design figures vout_atten_db and image_atten_db (the whole VOUT waveform at 0.45 and 0.55 fs) | atten |
| testmode | tm_offset_mv, clk_offset_mv, tm_diff_mv | tm_offset, range |
| loop | pm_deg, gbw_hz, dc_gain_db | phase_margin |
| supply | idd_ua | supply |
| pd | idd_pd_ua, vout_pd_mv | idd_pd, idd_pd_ff, vout_pd |
| wake | wake_us, and as design figures release_us (EN rising to the phase release) and VBP's error against its final value at the release and 1 us after EN (vbp_release_mv, vbp_1us_mv) | wake_us |
| margin | Vds - Vdsat of every buffer and bias device | none (design run) |
| startup | for EN tied high, EN and TM tied high, or EN rising 20 us after a 10 us supply ramp: the phase release, smallest gap, shortest phase pulse and the time until VOUT stays within 1 mV of VIN (from `kemscfilter.startup`) | none (design run) |
| clkgen | gap_ns, dead_ns, lag_ns, test-mode levels, idd_ua | none (design run) |
| clkgen2 | as clkgen, loaded by both switch rows of kemscfilter2 and its phase routes (croute, 40 fF unless given) | clkgen2_gap, clkgen2_dead (kemscfilter2's own) |
| phases2 | gap_ns and dead_ns of the phases on the whole kemscfilter2 | none (design run) |
| clkgen_pd | idd_pd_ua with EN = 0 and CLK running, wake_us and its RC part rc_us, hold and power-down levels | none (design run) |
| en_edge | hold_ns, wake_us, gap and overlap of each of the first four cycles after the release, pulse_ns (from `kemscfilter.edges`) | none (design run) |
| core | f3db_err_pct and alpha of the core alone, ideal phases, X loaded by the closed buffer and bias (schematics) of the same corner into 10 pF | core_f3db |
| corecap | C1, everything on CTOP besides C1 (cc_ff), C(X) (cx_ff), alpha of the core | none (design run) |
| bufcap | the buffer's input capacitance: charge per volt at INP half a period after a 10 mV step, closed loop into 10 pF | none (design run) |
| leak | leakage into X, CTOP and the buffer gate, and the offset that C1 carries back at 0.25 MHz | none (design run) |
| junction | leakage of one switch device, split into junction area, perimeter and the rest | none (design run) |
| sweep | sampled-domain gain of one tone (gain_db, ftone_hz) | none (datasheet curve) |
| noise | command: the model's output noise estimate from .noise plus kT/C, with the noise of each poly resistor | noise |
| agree | command: the model's f-3dB against the transistor step fit | agreement |
| thd | command: THD of the model over 200 tone periods | thd (stretch) |
| step2 | kemscfilter2: f3db_hz, f3db2_err_pct, offset_mv, the fitted a1 and a2, alpha_a and alpha_b of the two sections, gap_ns, dead_ns | f3db2, tuning2, top_f3db2 (and mc_offset2, mc_f3db2 of the recorded mismatch run) |
| tone2 | kemscfilter2: dc_gain, atten_db, vout_atten_db, image_atten_db, after 150 cycles at the first level and 400 cycles of tone | atten2 |
| testmode2 | kemscfilter2: tm_offset_mv, clk_offset_mv, tm_diff_mv after 150 clocked cycles | tm_offset2, range2 |
| sweep2 | kemscfilter2: sampled-domain gain of one tone after 400 cycles | none (datasheet curve) |
| agree2 | command: kemscfilter2's model (both sections) against its transistor step fit | none (design run, `make model2`) |

The step, tone and sweep figures of both filters are computed by `kemscfilter.post` from the
waveform that each deck writes. The command benches run
`kemscfilter.modelbench`, which simulates the parameter decks of
`benches/model/` through the netlists that signoff gives and then runs the
model (`kemscfilter/model.py`). Their tests are in `tests/`.

### Simulation settings

Each long transient sets its own tolerance and maximum step as the deck
parameters reltol and tmax. They are set in the decks and not in the
configurations' [spice] options, because [spice] reaches every simulation,
the edge benches included, and a deck parameter lets `make accuracy` rerun
one bench at other settings with `--at`. The default is reltol = 1e-4 and
a maximum step of a twentieth of the clock period, because ngspice
otherwise caps the step at the 2 ns print step. Four decks run tighter,
each because runs/accuracy.txt put it outside its tolerance at the default:
step at reltol = 7e-5 (the clocked offset at ff), wake with a maximum step
of a fiftieth of the clock period (VBP's error 1 us after EN), pd at 1e-5
with a 4 ns step (currents of a few nA at tt and ss) and the model's
injection deck at 1e-5 with a 2 ns step (the model's THD). The benches that resolve single
edges (clkgen, clkgen_pd, en_edge, corecap, bufcap) keep their fine steps,
and startup runs at reltol = 1e-4 with a 1 ns step so that it sees a runt
phase pulse.

## 6 Layout

Each cell is drawn by one Magic Tcl script in `layout/`, run in batch mode
with the kit's magicrc (`make layout`), which places the kit's generator
cells and wires them by hand into `build/layout/`. The top cell script reads
the leaves' port labels and places and routes the four leaves. The pictures
under `doc/` are written from the GDS by `layout/picture.py` (`make
pictures`).

| Cell | Size (um) | Notes |
|------|-----------|-------|
| kemscfilter_core | 149.9 x 78.9 | 6 x 10 MIM units with the C1 pair on the diagonal at the centre and a dummy ring; the switch row as one shared-diffusion chain under the array's long edge, CTOP straight down the column gap that the C1 pair faces |
| kemscfilter_buffer | 124.0 x 56.6 | PMOS row with the input pair ABBA between the current sources, NMOS row with the mirror load ABBA under it and the second stage to the east, five Cc units across the top, EN inverter to the west and the power-down pull-downs beside OUT's strap and east of M6 |
| kemscfilter_bias | 36.0 x 56.0 | diode with a dummy each side, RB up the west edge, CF over the row, the pass switch in an n-well of its own and the other power-down devices under CF; abuts the buffer's west edge, EN and VBP meeting by abutment |
| kemscfilter_clkgen | 214.8 x 26.2 | one row of 77 devices on met2 rails with a seven-track met2 channel above, and west of the row the wake RC (26 resistor segments and a 22 x 20 um gate capacitor) and the power-on hold (a 22 x 10 um gate capacitor and three upright pfets in one n-well) |
| kemscfilter | 225.7 x 168.5 | clock generator under the core with a routing channel, the core above its wake RC, buffer on the core so that X runs 3 um on met4 into INP between two VSS lines, bias against the buffer, supply trunks up the west side, EN up between the trunks and the clock generator to the bias |
| kemscfilter2 | 225.7 x 250.9 | as kemscfilter with core B directly above core A, moved 3.4 um east so that XA rises 4 um on met4 between two VSS lines from core A's X exit to core B's VIN pin; core B's phase and VSS tracks in the 3.6 um channel between the cores; buffer and bias on core B |

![drawn top cell](doc/kemscfilter.png)

![drawn kemscfilter2](doc/kemscfilter2.png)

Every port is labelled on metal in each cell's top. Each estimated route
load of either hand-written top is at least its drawn route
(runs/routes.txt, runs/routes2.txt), so no drawn route is larger than what
the rows of the models configurations ("leaves extracted, top routes
estimated") simulate.

## 7 Design notes

The review of the plan is kept in `doc/design_review.rst`, and each design
failure met on the way has a short note in `doc/`.
