# kemscfilter

kemscfilter is a clock-tunable single-pole switched-capacitor low-pass filter on
SKY130 1.8 V devices. It conditions the current-sense telemetry of a
power-management chip ahead of its housekeeping ADC. C1 samples VIN on phi1
and shares its charge with C2 on phi2, and a two-stage Miller follower copies
the shared node X to VOUT, which drives 10 pF. With alpha = C2/C1 = 15 the
cutoff is

    f-3dB = (fclk / 2 pi) acos(1 - 1/(2 alpha (1 + alpha)))

which is 10 275 Hz at a 1 MHz clock. The cutoff depends only on the clock
and the drawn capacitor ratio, and the design has no trim.

## 1 Block diagram

    CLK --+                       PHI1 PHI1B PHI2 PHI2B
    TM  --+--> [clkgen] -----------+----------+
                                   |          |
    VIN ---------> [core: S1 + dummy --CTOP(C1)-- S2 + 2 dummies --X(C2)] --> [buffer] --> VOUT (10 pF)
                                                                                 ^
    IBIAS (5 uA drawn) --> [bias] --------------- VBP ---------------------------+

The leaf cells are xschem schematics in `xschem/`, and the top level
`spice/kemscfilter.spice` is written by hand with estimated wire loads on the
nets between the blocks.

| Cell | Ports | Contents |
|------|-------|----------|
| kemscfilter_clkgen | CLK TM PHI1 PHI1B PHI2 PHI2B VDD VSS | input inverter, cross-coupled NOR2 pair with long-L delay inverters, TM gating, phase drivers and complement inverters |
| kemscfilter_core | VIN X PHI1 PHI1B PHI2 PHI2B VSS | S1 and S2 of two 0.42 um fingers each, three half-size dummies, C1 = 2 and C2 = 30 MIM units, 28 dummy units |
| kemscfilter_buffer | INP INN OUT VBP VDD VSS | pfet_01v8_lvt pair (W L = 30 um2), nfet_01v8_lvt mirror load, nfet_01v8_lvt second stage, Miller Cc of 4.8 pF with a nulling resistor |
| kemscfilter_bias | IBIAS VBP VDD VSS | PMOS diode and an RC filter on VBP |

The buffer's inverting input INN is a port of its own so that the loop-gain
bench can break the loop. The top level ties INN to OUT beside the buffer.

## 2 What sets this design apart

Charge injection is cancelled over a whole clock cycle, not only at the
opening edge. S2 joins two floating capacitors, so it draws its gate charge
from both when it closes and returns it to both when it opens. It has a
half-size dummy on CTOP and another on X, and S1 has one on CTOP. All seven
devices are 0.42 um instances in one model bin, and the dummies are driven by
complements that lag their phases at both edges. Every parasitic on CTOP and X
(junctions, the buffer gate, the wire to it) is counted in alpha, because no
trim takes it out later.

## 3 Results

Each figure is the worst over the corners that its row names: tt (1.80 V,
27 C), ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 125 C, res and
cap low). Two runs of `signoff run signoff/kemscfilter.toml` give them:

- schematic: revision 9da7873, every cell from its schematic netlist (the
  leaf netlists with junction areas and the top with estimated wire loads);
- core extracted, top routes estimated: revision 3855e7b with `--only spec`,
  the drawn core extracted, the buffer, bias and clock generator from their
  schematics, and the routes between blocks still estimated in the top.

| Row | Limit | Schematic | Core extracted, top routes estimated | Where (extracted) |
|-----|-------|-----------|--------------------------------------|-------------------|
| f3db, f-3dB against the equation at 1 MHz | within 5 % | +0.16 % | +1.10 % | ff |
| tuning, at 0.25 and 2 MHz | within 5 % | +0.15 % | +0.96 % | tt, 0.25 MHz |
| atten, 0.45 fs tone below DC | at least 27 dB | 29.7 dB | 29.7 dB | ff |
| range, clocked offset at VIN 0.2 and 0.6 V | within 15 mV | -0.33 mV | -0.34 mV | ff, 0.6 V |
| tm_offset, test-mode less clocked offset at 0.4 V | within 2 mV | +0.16 mV | +0.16 mV | ff |
| mc_offset, 40 samples at ss, -40 and 125 C | within 15 mV | +9.19 mV | +9.14 mV | -40 C, sample 8 |
| mc_f3db, 40 samples at ss, -40 and 125 C | within 5 % | +0.25 % | +0.96 % | 125 C, sample 27 |
| phase_margin, VIN 0.2 and 0.6 V into 10 pF | at least 55 deg | 80.1 deg | 80.1 deg | ff, 0.6 V |
| supply, tt, 1.8 V, 1 MHz | at most 100 uA | 59.0 uA | 59.1 uA | tt |
| noise, model | at most 200 uV rms | not measured | not measured | the model is not built yet |
| agreement, model against transistors | within 2 % | not measured | not measured | the model is not built yet |
| thd (stretch), model | at most -60 dB | not measured | not measured | the model is not built yet |

The rows of the drawn blocks run on their own configurations:
core_f3db on the extracted core alone is +0.93 to +1.03 % (signoff run
signoff/kemscfilter_core.toml, SIGNOFF PASS); buffer_phase_margin,
clkgen_gap and top_f3db run on schematics until those blocks are drawn.

The drawn core moves f-3dB up by about 0.9 %: it adds 8.7 fF of wiring on
CTOP, which counts as C1, and 77 fF on X, which counts as C2
(runs/core_extracted.txt). With the core extracted the 40 mismatch samples
give a mean offset of 0.0 mV at -40 C and -0.2 mV at 125 C with a sigma of
3.0 mV, and the 300-sample run outside CI (runs/mc300.txt) gives a sigma of
2.8 mV at -40 C and 2.9 mV at 125 C (100 samples), so abs(mean) + 3.75 sigma
is at most 11.2 mV. The buffer keeps at least 74 mV of Vds - Vdsat on every
device at both input ends, at every corner and crossing (runs/margin.txt,
runs/crossings.txt, schematic of the buffer). The leakage that C1 carries
back at ff, 125 C and 0.25 MHz is 0.55 mV with the core extracted, over the
plan's 0.3 mV budget (doc/core_leakage.rst). Items not built yet and misses
are listed in `signoff/pending`.

## 4 Use

The project needs `signoff`, the sign-off command installed on this machine,
with xschem, ngspice 45, Magic, Netgen, KLayout and the SKY130 kit in
`$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the pending list.

On a fresh machine two commands do all the set-up. The first runs the main
job at the typical corner (the step and tone benches on the filter with the
core extracted, printing f-3dB and the attenuation, and a plot of the step
response with the fitted pole in `build/step_response.png`), and the second
passes the tests (pytest, then `signoff run` on each configuration in
`signoff/`).

    make main
    make test

Other targets are `make netlist` (leaf netlists from xschem into
`build/netlist/`, and the top without its estimated wire loads as the LVS
view of the top), `make layout` (the drawn cells into `build/layout/`),
`make pictures` (the picture of each drawn cell under `doc/`) and
`make margin` (the buffer's headroom at the corners and crossings).

The configurations in `signoff/` are:

| Configuration | Kind | Judges |
|---------------|------|--------|
| kemscfilter.toml | models | every row of the specification on the whole filter, core extracted, top routes estimated |
| kemscfilter_core.toml | analog | the drawn core: DRC, LVS, extraction, row core_f3db and the layout fault |
| kemscfilter_buffer.toml | analog | buffer and bias, row buffer_phase_margin (not drawn yet) |
| kemscfilter_clkgen.toml | analog | clock generator, row clkgen_gap (not drawn yet) |
| kemscfilter_top.toml | analog | the whole filter drawn, row top_f3db (top not drawn yet) |

### Runs outside CI

Each is a make target that writes the figures and the command that made
them, with the revision, to a file under `runs/`. They take from minutes
(faults, crossings) to about an hour (mc300) on 8 cores.

| Target | File | What it runs |
|--------|------|--------------|
| crossings | runs/crossings.txt | step, testmode, loop, clkgen and margin at ss 1.62 V 125 C; ff 1.62 V 125 C; ff 1.98 V -40 C; ss with res and cap low; ff with res and cap high |
| leakage | runs/leakage.txt | leak bench, and the clocked offset at ff, 0.25 and 1 MHz, 27 and 125 C, on the schematic and with the core extracted |
| mc300 | runs/mc300.txt | 300 mismatch samples of the step bench at ss, 1.62 V, -40 C and 100 at 125 C, with mean, sigma and abs(mean) + 3.75 sigma |
| twophase | runs/twophase.txt | one 2 MHz step record fitted at the end of phi1 and at the end of phi2 |
| core_extracted | runs/core_extracted.txt | core and corecap benches on the schematic and the extracted core, and C(CTOP) and C(X) from the extracted netlist |
| faults | runs/faults.txt | the planted faults with the core extracted |
| ctop_dummy_removed | runs/ctop_dummy_removed.txt | testmode on a copy whose S2 has no CTOP dummy |

## 5 Benches

Each bench is a plain ngspice deck in `benches/`. The whole-filter benches
share `benches/fixture.spice`, which feeds VIN through 1 kohm and CLK and TM
through 100 ohm, draws IBIAS with a 5 uA source in parallel with 20 Mohm and
loads VOUT with 10 pF.

| Bench | Prints | Rows |
|-------|--------|------|
| step | f3db_hz, f3db_err_pct, offset_mv, alpha, gap_ns, dead_ns | f3db, tuning, mc_offset, mc_f3db |
| tone | dc_gain, atten_db | atten |
| testmode | tm_offset_mv, clk_offset_mv, tm_diff_mv | tm_offset, range |
| loop | pm_deg, gbw_hz, dc_gain_db | phase_margin |
| supply | idd_ua | supply |
| margin | Vds - Vdsat of every buffer and bias device | none (design run) |
| clkgen | gap_ns, dead_ns, lag_ns, test-mode levels, idd_ua | none (design run) |
| core | f3db_err_pct and alpha of the core alone, ideal phases, X loaded by the buffer's input capacitance | core_f3db |
| corecap | C1, everything on CTOP besides C1 (cc_ff), C(X) (cx_ff), alpha of the core | none (design run) |
| bufcap | the buffer's input capacitance: charge per volt at INP half a period after a 10 mV step, closed loop into 10 pF | none (design run) |
| leak | leakage into X, CTOP and the buffer gate, and the offset that C1 carries back at 0.25 MHz | none (design run) |
| junction | leakage of one switch device, split into junction area, perimeter and the rest | none (design run) |

The step and tone figures are computed by `kemscfilter.post` from the
waveform that each deck writes. Its tests are in `tests/`.

## 6 Layout

The core is drawn by `layout/kemscfilter_core.tcl`, one Magic Tcl script run
in batch mode with the kit's magicrc (`make layout`). It places the kit's
generator cells, 60 cap_mim_m3_1 units of 10 x 10 um and seven nfet_01v8 of
W 0.42 um and L 0.15 um, and wires them by hand into build/layout/.

![drawn core](doc/kemscfilter_core.png)

The picture is written by `layout/kemscfilter_core_png.py` (`make pictures`)
from the GDS. The array is 6 x 10 units: C1 is the two diagonal centre
units, C2 the other 30 of the 4 x 8 active field, and a ring of 28 dummy
units with both plates on VSS surrounds them, every unit turned the same
way with its bottom plate on VSS. The switch row sits under the array's long
edge, below the column gap that the two C1 units face, and CTOP runs
straight down that gap. S1, S2 and the three dummies are one chain on a
single diffusion strip, with CTOP and X leaving to the north and the phase
lines to the south, so a phase line meets CTOP or X only at its own gate.
Every port is labelled on metal in the top cell: VIN, the four phases and
VSS on met1 at the bottom edge, X on met4 at the top edge. The cell is
149.9 x 78.9 um (11 821 um2). Extracted (runs/core_extracted.txt), CTOP
carries 8.67 fF of wiring besides C1 and X 77.0 fF besides C2.

The buffer, the bias, the clock generator and the top cell are not drawn
yet; their rows run on the schematic and stand in `signoff/pending`.

## 7 Design notes

The review of the plan is kept in `doc/design_review.rst`, and each design
failure met on the way has a short note in `doc/`.
