# kemscfilter datasheet

Clock-tunable single-pole switched-capacitor low-pass filter, SKY130 1.8 V
devices, and its second-order variant kemscfilter2 (section 11).

## 1 Description

kemscfilter conditions the current-sense telemetry of a power-management
chip ahead of its housekeeping ADC. It is a passive charge-sharing pole: C1
samples VIN during phi1 and shares its charge with C2 during phi2, so the
shared node X follows

    (C1 + C2) x[n+1] = C2 x[n] + C1 u[n]

and a two-stage Miller follower copies X to VOUT. With alpha = C2/C1 = 15
the cutoff is

    f-3dB = (fclk / 2 pi) acos(1 - 1/(2 alpha (1 + alpha)))

which is 2 569 Hz at 0.25 MHz, 10 275 Hz at 1 MHz and 20 550 Hz at 2 MHz.
The cutoff depends only on the clock and on the drawn capacitor ratio. The
design has no trim, so every capacitance on CTOP (the top plate of C1) and
on X counts in the ratio. The switches have half-size dummies that cancel
their charge over a whole clock cycle, and a TM pin holds both phases closed
so that a tester can read the buffer's offset without a clock.

The block diagram shows the four leaf cells and the nets between them.

    CLK --+                       PHI1 PHI1B PHI2 PHI2B
    TM  --+--> [clkgen] -----------+----------+
    EN  --+                        |          |
    VIN ---------> [core: S1 + dummy --CTOP(C1)-- S2 + 2 dummies --X(C2)] --> [buffer] --> VOUT (10 pF)
                                                                                 ^
    IBIAS (5 uA drawn) --> [bias] --------------- VBP ---------------------------+

EN reaches the clock generator, the bias and the buffer.

The leaves are listed below.

| Cell | Contents |
|------|----------|
| kemscfilter_clkgen | clock gate, cross-coupled NOR2 pair with long-L delay inverters, hold gating for TM and power-down, RC wake delay, phase drivers and lagging complements |
| kemscfilter_core | S1 and S2 of two 0.42 um nfet_01v8 fingers each, four 0.42 um dummies, C1 = 2 and C2 = 30 cap_mim_m3_1 units of 10 x 10 um in a 6 x 10 array with a dummy ring |
| kemscfilter_buffer | pfet_01v8_lvt input pair (W L = 30 um2 per side, common centroid), nfet_01v8_lvt mirror load, nfet_01v8_lvt second stage, Miller Cc of five MIM units with a res_high_po_0p35 nulling resistor, power-down pull-downs on STAGE1 and OUT |
| kemscfilter_bias | pfet_01v8_lvt diode at IBIAS, an RC filter on VBP, and the power-down pass switch, IBIAS clamp and VBP pull-up |

## 2 Pins

The top cell kemscfilter has the following pins.

| Pin | Direction | Level | Meaning |
|-----|-----------|-------|---------|
| VIN | input | 0.2 to 0.6 V | filter input, from a source of about 1 kohm |
| VOUT | output | 0.2 to 0.6 V | filtered output, drives 10 pF |
| CLK | input | 0 / VDD, 0.25 to 2 MHz, 50 % duty | sampling clock; f-3dB is proportional to it |
| TM | input | 0 / VDD | test mode: 1 holds PHI1 and PHI2 closed at either CLK level, so VOUT - VIN is the buffer offset alone |
| EN | input | 0 / VDD | enable: 0 powers the filter down whatever TM says (section 6), 1 runs it |
| IBIAS | input | about VDD - 0.7 V | bias current input: 5 uA is drawn out of this pin to VSS |
| VDD | supply | 1.62 to 1.98 V | |
| VSS | ground | 0 V | substrate and MIM bottom plates |

## 3 Operating conditions

The figures in section 4 hold over these conditions.

| Parameter | Min | Typ | Max | Unit |
|-----------|-----|-----|-----|------|
| VDD | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Clock frequency | 0.25 | 1 | 2 | MHz |
| Clock duty cycle | | 50 | | % |
| Input voltage | 0.2 | | 0.6 | V |
| Output load | | 10 | | pF |
| IBIAS current (drawn) | 4 | 5 | 6 | uA |

The rows below were run with IBIAS at 4 and at 6 uA at tt, ss and ff with
every leaf extracted (`make ibias`, runs/ibias.txt, revision ca7ac06), and
each holds its limit at both currents. The table gives the worst figure
over both currents and the corners of the row. Tuning was run at every
corner. Supply is given at tt, the only corner of its row (74.3 uA at ff
and 6 uA).

| Row | Limit | Worst at 4 and 6 uA | Where |
|-----|-------|---------------------|-------|
| f3db, 1 MHz | within 5 % | +0.98 % | ff, 6 uA |
| tuning, 0.25 and 2 MHz | within 5 % | +0.99 % | ff, 0.25 MHz, 6 uA |
| atten, 1 MHz | at least 27 dB | 29.7 dB | ff, 4 uA |
| range, VIN 0.2 and 0.6 V | within 15 mV | -1.06 mV | ff, 0.2 V, 6 uA |
| tm_offset, VIN 0.4 V | within 2 mV | +0.64 mV | ff, 6 uA |
| phase_margin, VIN 0.2 and 0.6 V | at least 55 deg | 78.3 deg | ff, 0.6 V, 4 uA |
| supply, tt | at most 100 uA | 70.6 uA | tt, 6 uA |
| idd_pd, tt and ss | at most 1 uA | 0.002 uA | tt, both currents |
| idd_pd_ff, ff | at most 3 uA | 1.62 uA | ff, both currents |
| vout_pd | within 10 mV | 1.16 mV | ff, both currents |
| wake_us | at most 10 us | 1.78 us | ss, 4 uA |

The mismatch rows (mc_offset, mc_f3db), noise, agreement and thd were not
run at 4 or 6 uA, and no IBIAS outside 4 to 6 uA was simulated.

The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C, resistors and
capacitors high) and ff (1.98 V, 125 C, resistors and capacitors low). The
mismatch rows run 40 fixed-seed samples at ss, 1.62 V, at -40 and 125 C.
Their MIM units vary as the kit's sky130_fd_pr__cap_mim_m3_1 model sets
(sw_mm_cmim, 0.047 % sigma per 10 x 10 um unit), about one sixth of the
plan's 0.28 % budget. Seeded draws at 0.28 % per unit on the extracted
core give alpha a sigma of 0.20 % and a worst f-3dB error of +1.65 % in 80
draws at ff (`make mim_ratio_spread`, runs/mim_ratio_spread.txt).

## 4 Characteristics

Every row of the specification is listed below with its limit, its value at
the typical corner, its worst value over the corners that it names, and
where that worst value falls. Rows marked own are the project's, beyond the
specification, and are not in its locked limits. The figures come from one run of
`signoff run` on each configuration at revision 75baded, recorded in
runs/signoff_runs.txt (`make signoff_runs`). Every configuration ends
SIGNOFF PASS. The test-mode rows (range, tm_offset, and range2 and
tm_offset2 in section 11) are taken from runs/testmode_schedule.txt, the
test-mode benches at their present, shorter schedule on the same netlists,
which was run after the sign-off record. Against the record's longer
schedule they differ by at most 0.005 mV (kemscfilter) and 0.024 mV
(kemscfilter2). "Leaves extracted" means that every leaf cell (core,
buffer, bias, clock generator) is simulated from its extracted layout and
the routes between them from the estimates of the hand-written top, which
cover every drawn route (section 9). "Top extracted" means the whole drawn
top cell, extracted flat.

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

Every long bench runs at ngspice's reltol = 1e-4 with a maximum time step
of a twentieth of the clock period, except where runs/accuracy.txt (`make
accuracy`) showed a figure outside its tolerance at those settings. The
step bench runs at reltol = 7e-5, the wake bench at a maximum step of a
fiftieth of the period, the power-down bench at reltol = 1e-5 with a 4 ns
step and the model's injection deck at reltol = 1e-5 with a 2 ns step. The
record runs every long bench at tt, and the step and power-down benches at
every corner, at ngspice's defaults with a 2 ns step (the settings of
the figures published before revision f2ee5bc), at these settings and at a
reference of reltol = 1e-5 with a 2 ns step. At these settings every figure
lies within 0.02 points of f-3dB error, 0.02 mV, 0.05 dB, 0.5 % of a
current and 0.05 us of the reference. The defaults had read f-3dB up to
0.06 points off and the clocked offsets up to 0.37 mV off (step bench at
ff), so several offsets below differ from those published before. The
record's step runs used the step bench's earlier schedule of 40 cycles
before the step and 100 after. The bench now runs 20 and 80, which moves
f-3dB by at most 0.002 points and the offset by at most 0.002 mV at any
corner (runs/step_schedule.txt).

The noise row is an estimate: ngspice has no periodic noise analysis, so
the buffer's noise comes from .noise and the sampled noise from kT/C with
the simulated capacitances (section 7). The thd row is a stretch row and
gates nothing. Its figure is the model's alone. The model holds the
capacitance on CTOP and X at one value, so the figure leaves out the
distortion of their voltage dependence and is not the filter's own
distortion, which has not been measured on transistors.

## 5 Test mode

With TM high both phases are held closed at either CLK level, so S1 and S2
drive X from VIN and VOUT - VIN is the buffer's offset alone. When TM falls
both phases open and the generator resumes, and VOUT moves
only by the injection residue with the filter's time constant of 16 cycles.
Test-mode offset and clocked offset differ by at most +0.61 mV at 0.4 V
(row tm_offset, ff, runs/testmode_schedule.txt), so a tester can read the
offset without a clock.

## 6 Power-down

EN low powers the filter down whatever TM says. The clock generator gates
CLK at its input and holds PHI1 and PHI2 closed, so X tracks VIN through S1
and S2 as in test mode. The bias cell opens the path from the IBIAS pin to
its diode and filter resistor, clamps the pin to VSS and pulls VBP to VDD,
so the outside sink's 5 uA returns through VSS and every current source of
the buffer is off. The buffer pulls its first stage and VOUT to VSS, so
VOUT reads low and never floats. CLK and TM may keep toggling.

When EN rises the buffer starts up while both phases are still held
closed, so VIN absorbs the kick that the starting buffer gives X. After a
wake delay set by an RC in the clock generator, and then the next CLK rise,
both phases open together as when TM falls. VBP returns from VDD through
the bias's RC filter and the gates of the buffer's ten current sources, so
it settles over microseconds rather than the 80 ns of the filter alone.
The wake bench measures it with every leaf extracted (the wake runs of
`make signoff_runs` at revision 75baded, VIN 0.4 V, 1 MHz clock, whose
design figures are in their run logs and not in runs/signoff_runs.txt). There EN rises just after a CLK
rise and the phases are released 1.99 us later, when VBP is 0.23 mV (tt),
0.48 mV (ss) and 0.11 mV (ff) above its final value. At 1 us after EN,
earlier than the wake RC runs out at any corner or crossing (1.11 us at the
earliest), it is still 10.6, 23.5 and 5.2 mV above.

The power-down figures below are rows of the project's own, measured with
every leaf extracted (signoff/kemscfilter.toml, runs/signoff_runs.txt at
revision 75baded). The 5 uA sink stays connected and CLK keeps running.

| Row | Limit | tt | ss | ff | Netlist |
|-----|-------|----|----|----|---------|
| idd_pd, VDD current with EN low, CLK running, 5 uA sink connected | at most 1 uA (tt, ss), 3 uA (ff) | 0.002 uA | 0.0001 uA | 1.62 uA | leaves extracted |
| vout_pd, VOUT with EN low | within 10 mV | 0.0006 mV | 0.0001 mV | 1.16 mV | leaves extracted |
| wake_us, EN rising to VOUT within 1 mV of its value 100 cycles later | at most 10 us | 1.41 us | 1.64 us | 1.36 us | leaves extracted |

The clock generator's RC runs out 1.11 to 1.80 us after EN rises over the
corners and crossings, and the phases open on the next CLK rise, so the
wake delay at 1 MHz is 1.1 to 2.8 us (extracted clock generator,
runs/clkgen_pd.txt, revision ca7ac06). At a slower clock the wait for the CLK rise adds up to
one period. EN edges at eight points of a clock period at ff, 1.98 V,
-40 C give no overlap, a smallest gap of 4.21 ns and no phase pulse
shorter than 496 ns (extracted clock generator, runs/en_edges.txt). Item by item, the power-down
current at ff, 125 C on the schematic is 0.54 uA of off current in the
buffer's current sources, 0.14 uA in the bias's pass switch and 0.94 uA in
the clock generator (power_down_current.rst). IBIAS sits 11 to 14 mV below
VSS in power-down, because the clamp returns the sink's current through
VSS.

With EN tied high the filter starts by itself when the supply comes up. A
power-on node in the clock generator lags VDD through a long-L pfet path
and, while it lags, holds the wake capacitor charged, so both phases stay
closed through the ramp and X tracks VIN as in power-down. Once the node
has caught up, the wake delay runs as after EN rises and the phases open
on a CLK rise. After a 10 us ramp they open 13.5 to 19.5 us from the start
of the ramp, with VDD at its final value at every corner and crossing, and
VOUT is already within 1 mV of VIN from 6.6 us at ff, 1.98 V, -40 C and
8.5 us at ss, 1.62 V, 125 C (every leaf extracted, runs/startup.txt). A
ramp of up to 100 us still presets X. The hold adds no supply current. It
rearms only after the supply has fallen close to 0 V, and at ss, -40 C
only after about 1 ms there. After a dip that does not rearm it, VOUT
settles over about 100 cycles from wherever the dip left X (design note
"No wake delay after a supply ramp with EN high").

With CLK stopped the filter holds, but junction leakage moves X. VOUT then
drifts by -0.71 mV/ms at tt and -13.2 mV/ms at ff, 125 C with CLK stopped
low (PHI2 held), and by -0.25 and -4.6 mV/ms with CLK stopped high (PHI1
held), with every leaf extracted (runs/clkstop.txt, revision cf182f5). The clock must therefore keep running at 0.25 MHz or
more while the filter is enabled, and EN low is the way to park it:
power-down tracks VIN, so the filter wakes with X already at the input.

## 7 Behavioural model

`kemscfilter/model.py` is the difference equation of the pole,

    x[n+1] = p x[n] + (1 - p) u[n] + e[n],   v[n] = G(x[n])

with p = alpha_eff / (1 + alpha_eff) and alpha_eff = (C2 + Cx) / (C1 + Cc).
Its parameters come from block simulations at the same corner, through the
same netlists as the rows (the core, buffer and bias extracted): C1 from
two MIM units alone, Cc and Cx from the core with its phases held, the
buffer's input capacitance from the bufcap deck, the injected charge
against VIN from the core clocked by ideal phase sources, the buffer's DC
transfer G over 0.2 to 0.6 V, and the buffer's noise density from .noise.
The whole-filter step that the agreement row compares it with is never an
input.

The output noise estimate adds the buffer's .noise, integrated from 10 Hz
to fs/2, to the sampled noise kT/(C2 + Cx) that the pole leaves in that
band. At 125 C and every corner the estimate is 35.9 to 64.3 uV rms, against the
200 uV rms limit. The nulling resistor and the bias filter resistor are
both seen to make noise in .noise (rz_noise_uvrms and rb_noise_uvrms in the
noise bench).

## 8 Curves

The curves below are made by `make curves` (runs/curves.txt) at the typical
corner with every leaf extracted. Their generators are kemscfilter/plot.py
and kemscfilter/curves.py. They were made at revision 53099f6, before the
EN pin and at ngspice's default tolerance with a 2 ns step, and have not
been made again at the present settings. At tt those settings read f-3dB
0.04 points high (runs/accuracy.txt), well under the width of a line in
these plots.

Step response at a 1 MHz clock, with the pole fitted to the samples taken at
the end of phi1:

![step response](step_response.png)

Magnitude response at a 1 MHz clock: a tone sweep of the transistors
(sampled-domain gain of VOUT against VIN at the end of phi1), the model's
pole and the equation:

![magnitude response](response.png)

f-3dB against the clock from 0.25 to 2 MHz, transistor step fits against the
equation:

![f-3dB against the clock](tuning.png)

## 9 Layout

Every cell is drawn by a Magic Tcl script in `layout/` from the kit's device
generators and checked by DRC and LVS in its own configuration. The areas
are listed below.

| Cell | Size (um) | Area (um2) | Matching |
|------|-----------|------------|----------|
| kemscfilter_core | 149.9 x 78.9 | 11 821 | C1 pair on the diagonal at the centre of a 4 x 8 active field with a dummy ring; switch row as one shared-diffusion chain |
| kemscfilter_buffer | 124.0 x 56.6 | 7 018 | input pair and mirror load each ABBA with end dummies |
| kemscfilter_bias | 36.0 x 56.0 | 2 015 | diode in the buffer's current-source row height, end dummies; power-down pass switch in an n-well of its own |
| kemscfilter_clkgen | 214.8 x 26.2 | 5 618 | one row of 77 devices, and at its west end the wake RC (26 resistor segments and a 22 x 20 um gate capacitor) and the power-on hold (a 22 x 10 um gate capacitor and three upright pfets in one n-well) |
| kemscfilter (top) | 225.7 x 168.5 | 38 021 | X 3 um long on met4 with VSS lines either side |
| kemscfilter2 (top) | 225.7 x 250.9 | 56 633 | XA 4 um and XB 3 um long on met4, each with VSS lines either side (section 11.4) |

The top cell places the clock generator under the core with a routing
channel between them, the buffer on the core so that X runs straight into
INP, and the bias against the buffer's west edge. VDD and VSS run up the
west side on met3 and met2. The core stands above the clock generator's
wake RC, and EN rises between the supply trunks and the clock generator to
the bias's east column, where the bias and buffer share it by abutment. Every estimated route load of the hand-written
top is at least its drawn route (runs/routes.txt). The phase estimates
were raised from 15 to 20 fF when the power-on hold widened the clock
generator and lengthened the PHI2 route to 15.4 fF.

![drawn top cell](kemscfilter.png)

The picture is written from the GDS by layout/picture.py (`make pictures`).

Drawing the cells moved the following figures from the schematic.

The table gives the worst figure of each row or run at each stage. The
mismatch samples of the last two stages draw differently from the first
two, because the buffer's input pair and mirror load were split into
instances for the common-centroid layout.

| Figure | Schematic (9da7873) | Core extracted (3855e7b) | Leaves extracted (53099f6) | Top extracted (53099f6) |
|--------|---------------------|--------------------------|----------------------------|-------------------------|
| f-3dB against the equation at 1 MHz | +0.16 % | +1.10 % | +1.02 % | +1.11 % |
| tm_offset | +0.16 mV | +0.16 mV | +0.11 mV | not run |
| mc_offset | 9.19 mV | 9.14 mV | -5.48 mV | not run |
| phase_margin | 80.1 deg | 80.1 deg | 80.7 deg | not run |
| supply | 59.0 uA | 59.1 uA | 59.3 uA | not run |
| buffer input capacitance, tt / ss / ff | 40.8 / 44.7 / 37.4 fF | as schematic | 45.0 / 49.0 / 41.6 fF | not run |

The drawn core adds about 8.7 fF of wiring on CTOP, which acts as C1, and
the drawn buffer adds about 4 fF of INP wiring on X, which acts as C2
(runs/core_extracted.txt, runs/cx_attempts.txt). The drawn clock generator
lengthens its gap and dead time by about 35 %, because the long-L delay
inverters charge 3 to 6 fF of wiring on each delay node. Its first delay
nfet was widened from 0.42 to 0.7 um, so that the dead time of the whole
filter at the ss, 1.62 V, 125 C crossing stays under the 12 ns of the plan
(11.72 ns, runs/crossings.txt) while the smallest gap, at the ff, 1.98 V,
-40 C crossing, is 3.19 ns on the clock generator's schematic and 3.85 ns
in the whole filter (layout_clkgen_dead_time.rst).

## 10 Views

`make views` writes the integrator's set for kemscfilter and kemscfilter2
into `build/views/`. None of it is committed, and each file is made from the
sources by the build. The files of kemscfilter are listed below, and those
of kemscfilter2 are named and made alike from its own sources.

| File | Contents | Made by |
|------|----------|---------|
| kemscfilter.gds | the drawn top cell with every leaf | layout/kemscfilter.tcl in Magic |
| kemscfilter.lef | abstract: each port a pin on its own metal, every other shape an obstruction | layout/kemscfilter_lef.tcl, Magic's `lef write -hide` |
| kemscfilter.extracted.spice | the top extracted flat, capacitance only, with the schematic's port order | `signoff extract` |
| kemscfilter.schematic.spice | the hand-written top without its estimated wire loads, with the leaf netlists | the Makefile, from spice/kemscfilter.spice and xschem |

The LEF is judged by the lef check of signoff/kemscfilter_top.toml (size,
pins on their own nets, all metal covered), and kemscfilter2's by that of
signoff/kemscfilter2_top.toml.

## 11 kemscfilter2, the second-order variant

kemscfilter2 is the second-order section that the specification names as
later work, built as a second top cell from the same leaves: two cores in
cascade with no buffer between them, one clock generator, one bias and one
buffer.

    VIN --> [core A: C1A, C2A] --XA--> [core B: C1B, C2B] --XB--> [buffer] --> VOUT (10 pF)

On phi1, C1A samples VIN while S1 of core B joins XA to CTOPB. On phi2,
CTOPA shares its charge with XA and CTOPB shares with XB. Every step is a
charge share, so the response is set by the clock and the capacitor ratios
alone and the DC gain is exactly one. With both sections at alpha = 15,
VOUT at the end of phi1 follows

    H(z) = (1 - a1 + a2) z^-2 / (1 - a1 z^-1 + a2 z^-2)
    a1 = (2 alpha^2 + alpha + 1)/(alpha + 1)^2 = 233/128
    a2 = alpha^3/(alpha + 1)^3 = 3375/4096

with real poles at 0.8438 and 0.9766. The sections load each other, so
these are not the poles of two buffered sections. f-3dB solves |H|^2 = 1/2
and is 926.2 Hz at 0.25 MHz, 3 704.7 Hz at 1 MHz and 7 409.4 Hz at 2 MHz.
The 0.45 fs tone lies 59.74 dB below DC, against 29.72 dB for kemscfilter
and about 38.6 dB for a single pole of the same cutoff. The second core
adds switches and capacitors but no current source, so the supply current
is about that of kemscfilter. Only the clock generator's share grows, from
0.65 to 0.80 uA at tt with both switch rows (runs/clkgen2_load.txt), and
the supply row itself was not run on kemscfilter2.

The core carries a half-size S1 dummy on each side. In kemscfilter the
VIN-side dummy sits on the driven input and does nothing, while in core B
it sits on XA, so S1 there cancels over a cycle as S2 does. One core cell
serves both places.

### 11.1 Pins and operating conditions

kemscfilter2 has the pins of kemscfilter (section 2) with the same
meanings, and the operating conditions of section 3.

### 11.2 Characteristics

The rows below are the project's own, in signoff/kemscfilter2.toml and
signoff/kemscfilter2_top.toml, with the specification's limits where a row
applies unchanged. They come from the same `make signoff_runs` as section 4
(runs/signoff_runs.txt, revision 75baded), except range2 and tm_offset2,
which come from runs/testmode_schedule.txt as section 4 explains, and both
configurations end SIGNOFF PASS. Rows that measure only the shared leaves (phase margin,
noise, supply) are not repeated, and section 4 gives them.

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

Every kemscfilter2 bench runs at reltol = 1e-4 with a maximum step of a
twentieth of the clock period. At tt its step and tone benches lie within
0.0001 points of f-3dB error, 0.005 mV of offset and 0.003 dB of atten_db
of a reference at reltol = 1e-5 with a 2 ns step (runs/accuracy.txt, group
second, revision 54950ab, the same netlists as the rows).

The planted fault of kemscfilter2 feeds core B's VIN from VIN in place of
XA, in the hand-written top and the layout script alike, so that VOUT
follows core B alone. signoff catches it at every corner through f3db2
(f-3dB +169 to +180 % over the corners, runs/signoff_runs.txt).

The mismatch of kemscfilter2 is a recorded run and not a CI row, because
80 samples of its longer step record would take CI past its time budget
(design review, DR25). `make kemscfilter2_mc` (runs/kemscfilter2_mc.txt,
revision 72f11f6) runs the specification's mismatch conditions, 40
fixed-seed samples at ss, 1.62 V, at -40 and at 125 C, with every leaf
extracted.

| Figure | Limit | -40 C mean, sigma | 125 C mean, sigma | Worst | Where |
|--------|-------|-------------------|-------------------|-------|-------|
| offset | within 15 mV | +0.51 mV, 2.84 mV | -0.06 mV, 2.85 mV | +6.83 mV | -40 C, sample 25 |
| f-3dB against the equation | within 5 % | +0.90 %, 0.028 % | +0.95 %, 0.027 % | +1.02 % | 125 C, sample 29 |

The model (section 7) holds the second section as the same charge-share
equations, each section's capacitances from the extracted core: XA carries
core A's own load, core B's VIN side with S1 open (4.6 fF at tt) and the
wire, and XB carries core B's own load, the buffer's input and the wire.
Its f-3dB lies -0.01 to -0.11 % from the transistor fit over tt, ss and
ff (`make model2`, runs/model2.txt, the agree2 bench, a design figure with
no row). Each
core's ratio read back from the fitted recursion at tt is 14.78 for core A
and 14.86 for core B (runs/kemscfilter2_typical.txt), and XA is the less
loaded node because it carries no buffer gate.

Both switch rows load the clock generator, whose gap and dead time are
rows of kemscfilter2's own with the two-row load and 40 fF phase routes:
a gap of at least 4.36 ns at ff, 1.98 V, -40 C and a dead time of at most
11.30 ns at ss, 1.62 V, 125 C (extracted clock generator). The second row
adds 0.14 to 0.26 ns at every corner and crossing, because the long-L delay chains set most of
the delay (runs/clkgen2_load.txt). The dead time reaches 12 ns only with
the phase routes at about 100 fF, 2.5 times the estimate.

### 11.3 Curves

The curves are made by `make curves2` (runs/curves2.txt, revision 713e9c5)
at tt with every leaf extracted, by kemscfilter/plot.py and
kemscfilter/curves.py.

Step response at a 1 MHz clock, with the second-order recursion fitted to
the samples at the end of phi1:

![kemscfilter2 step response](kemscfilter2_step.png)

Magnitude response at a 1 MHz clock: a tone sweep of the transistors, the
model's recursion and the equation. The transistor points lie 0.07 to
0.19 dB above the equation, as the +1 % cutoff predicts, and within
0.011 dB of the model up to 0.1 fclk (0.10 dB more attenuated at 0.45 fclk).

![kemscfilter2 magnitude response](kemscfilter2_response.png)

### 11.4 Layout

layout/kemscfilter2.tcl places the drawn leaves as kemscfilter does, with
core B directly above core A. Core B is moved 3.4 um east so that its VIN
pin lies straight over core A's X exit, and XA rises 4 um on met4 between
two VSS lines across the 3.6 um channel that carries core B's phase and
VSS tracks (0.61 fF of route, runs/routes2.txt). The phases rise past core
A on met1 from the clock generator, and the buffer and bias sit on core B.
The cell is 225.7 x 250.92 um (56 633 um2, against 38 021 um2 for
kemscfilter). DRC, LVS and the LEF check are clean in
signoff/kemscfilter2_top.toml, and every estimated route load of
spice/kemscfilter2.spice is at least its drawn route.

![drawn kemscfilter2](kemscfilter2.png)

## 12 Open items

The plan's budgets below are missed while the rows that they protect are
met. Each is listed in `signoff/pending` with its figure, and its cause and
three attempts are recorded in the note named.

| Budget | Plan | Figure | Note |
|--------|------|--------|------|
| leakage_budget | leakage share of the clocked offset at most 0.3 mV | 0.55 mV at ff, 125 C, 0.25 MHz (core extracted) | core_leakage.rst |
| ctop_budget | at most 10 fF on CTOP besides C1 | 12.0 fF at tt, coupling to X included (model capacitance deck) | layout_core_ctop_load.rst |
| cx_budget | at most 60 fF on X besides C2 | 126 fF at tt (about 75 fF besides the per-unit contact overlap) | core_x_load.rst |

Two of these are partly the overlap of each MIM unit's top contact strip
with its own bottom plate (1.7 to 1.9 fF per unit), which every C1 and C2
unit carries alike, so it leaves alpha unchanged. The rows f3db, top_f3db,
range and agreement, which the budgets protect, are met with margin.
