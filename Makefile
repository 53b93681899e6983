# ============================================================================
# Makefile  netlists, main job, tests and sign-off
# ============================================================================
CELLS    := kemscfilter_clkgen kemscfilter_core kemscfilter_buffer kemscfilter_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: netlist
TOPS     := kemscfilter kemscfilter2
netlist: $(NETLISTS) $(TOPS:%=build/netlist/%.spice)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set spiceprefix 1; set undo_type memory' \
	  -o ../build/netlist -N $*.spice $*.sch
	@grep -qi '^\.ends' $@ || { echo "netlist $@ is incomplete"; rm -f $@; exit 1; }

# LVS view of a top: the hand-written top without its estimated wire loads
$(TOPS:%=build/netlist/%.spice): build/netlist/%.spice: spice/%.spice $(NETLISTS)
	@mkdir -p build/netlist
	{ cat $(NETLISTS); grep -v -i -e '^\.include' -e '^cw_' $<; } > $@

# ============================================================================
# Layout
# ============================================================================
LEAVES  := kemscfilter_core kemscfilter_buffer kemscfilter_bias kemscfilter_clkgen
DRAWN   := $(LEAVES) kemscfilter kemscfilter2
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 \
	  || { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "layout $@ was not written"; exit 1; }

# the top cells read the leaves' .mag files and their port labels
build/layout/kemscfilter.gds build/layout/kemscfilter2.gds: $(LEAVES:%=build/layout/%.gds)

# ============================================================================
# Set-up, main job, tests and sign-off
# ============================================================================
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps main test pytest signoff
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# step and tone at the typical corner: f-3dB, attenuation and a picture
MAIN_RUN := build/main/spec/step/tt_fclk_1000000.0
main: deps netlist layout
	signoff sim signoff/kemscfilter.toml step tone --corner tt --samples 0 --out build/main
	$(PYTHON) -m kemscfilter.plot $(MAIN_RUN)/step.dat build/step_response.png --vdd 1.8 --fclk 1e6

pytest: deps
	$(PYTHON) -m pytest -q

# The configurations run side by side, because the filter's own takes most
# of the time and the drawn blocks' fill its idle cores. Each log is printed
# whole when all have ended. bash's time counts the CPU of every simulation
# that signoff waits for.
SIGNOFF_LOGS := build/signoff_logs

signoff: netlist layout $(TOPS:%=build/views/%.lef)
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { bash -c 'TIMEFORMAT="== $$0: %R s wall, %U s user CPU, %S s system CPU"; \
	             time signoff run "$$0"' $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: pytest signoff

# ============================================================================
# Views for the integrator
# ============================================================================
# GDS and LEF of each drawn top, its extracted netlist and its schematic
# netlist (the hand-written top without wire loads, with the leaves).
VIEWS := $(foreach top,$(TOPS),$(addprefix build/views/$(top),.gds .lef .extracted.spice .schematic.spice))

.PHONY: views
views: $(VIEWS)

$(TOPS:%=build/views/%.gds): build/views/%.gds: build/layout/%.gds
	@mkdir -p build/views
	cp $< $@

$(TOPS:%=build/views/%.lef): build/views/%.lef: build/layout/%.gds layout/%_lef.tcl
	@mkdir -p build/views
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*_lef.tcl \
	  > $*_lef.log 2>&1 || { cat $*_lef.log; exit 1; }
	@grep -q '^END $*$$' $@ || { cat build/layout/$*_lef.log; echo "LEF $@ is incomplete"; exit 1; }

$(TOPS:%=build/views/%.extracted.spice): build/views/%.extracted.spice: build/layout/%.gds build/netlist/%.spice
	@mkdir -p build/views
	signoff extract signoff/$*_top.toml $* > build/views/$*.extract.log 2>&1 \
	  || { cat build/views/$*.extract.log; exit 1; }
	cp build/extracted/$*.spice $@

$(TOPS:%=build/views/%.schematic.spice): build/views/%.schematic.spice: build/netlist/%.spice
	@mkdir -p build/views
	cp $< $@

# picture of each drawn cell, committed under doc/ beside its generator
.PHONY: pictures
pictures: $(DRAWN:%=doc/%.png)
doc/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON) layout/picture.py $*

.PHONY: clean
clean:
	rm -rf build

# ============================================================================
# Buffer headroom at the corners and crossings
# ============================================================================
MARGIN_AT  := "--corner tt" "--corner ss" "--corner ff" \
              "--corner ff --at vdd=1.62 --at temp=125" "--corner ss --at temp=125"
MARGIN_LOG := build/margin.log

# ngspice falls back to a transient operating point without an error, so
# every run log is searched for that fallback.
.PHONY: margin
margin: build/netlist/kemscfilter_buffer.spice build/netlist/kemscfilter_bias.spice
	@mkdir -p runs
	@echo "make margin" > runs/margin.txt.new
	@for at in $(MARGIN_AT); do \
	  echo "signoff sim signoff/kemscfilter.toml margin $$at --at vin=0.2,0.6 --schematic -j 2"; \
	  signoff sim signoff/kemscfilter.toml margin $$at --at vin=0.2,0.6 --schematic -j 2 \
	    > $(MARGIN_LOG) 2>&1 || { cat $(MARGIN_LOG); exit 1; }; \
	  if grep -rli -e 'transient op' -e 'stepping failed' build/signoff/kemscfilter.sim.margin; then \
	    echo "margin: an operating point fell back to a transient"; exit 1; fi; \
	  grep '^margin .*margin_min=' $(MARGIN_LOG) || { cat $(MARGIN_LOG); exit 1; }; \
	done >> runs/margin.txt.new || { cat runs/margin.txt.new; exit 1; }
	@mv runs/margin.txt.new runs/margin.txt
	@cat runs/margin.txt

# ============================================================================
# Runs outside CI, recorded under runs/
# ============================================================================
REVISION  = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- xschem spice benches layout kemscfilter signoff || echo +changes)
, := ,
JOBS      ?= 6
CROSSINGS := ss_hot ff_low_hot ff_cold ss_passive_low ff_passive_high
RUNS_LOG   = $(CURDIR)/build/runs/$@.log

# $(1): arguments of signoff sim; prints the command, then the figures. A
# missed row is a result to record here, any other failure stops the run.
define simulate
echo "$$ signoff sim $(1)"; \
signoff sim $(1) > $(RUNS_LOG) 2>&1; status=$$?; cat $(RUNS_LOG); \
if [ $$status -ne 0 ]; then \
  grep -q '^row .*, missed' $(RUNS_LOG) || exit 1; \
  echo "(signoff sim ended with status $$status because a row is missed)"; \
fi
endef

# $(1): folder, $(2): patch; a copy of the project with the patch applied
define patched_copy
rm -rf $(1) && mkdir -p $(1) && \
rsync -a --exclude build --exclude .git --exclude runs ./ $(1)/ && \
patch -d $(1) -p1 --quiet < $(2)
endef

define record
@mkdir -p runs build/runs
@{ echo "make $@ at revision $(REVISION)"; $(1); } > runs/$@.txt.new \
  || { rm -f runs/$@.txt.new; exit 1; }
@mv runs/$@.txt.new runs/$@.txt
@cat runs/$@.txt
endef

.PHONY: step_schedule testmode_schedule kemscfilter2_typical kemscfilter2_mc model2 vin_dummy_phase signoff_runs crossings clkgen2_load accuracy leakage mc300 twophase ctop_dummy_removed core_extracted faults bufcap model routes routes2 fault_model cx_attempts ibias clkstop mim_ratio_spread bias_buffer_pd clkgen_pd en_edges startup
crossings: netlist layout
	$(call record, for corner in $(CROSSINGS); do \
	  $(call simulate,benches/crossings.toml step testmode loop clkgen --corner $$corner --samples 0 --out build/runs/crossings.$$corner -j 4) || exit 1; \
	  $(call simulate,benches/crossings.toml margin --corner $$corner --at vin=0.2$(,)0.6 --schematic --out build/runs/margin.$$corner -j 2) || exit 1; \
	done)

# The clock generator with kemscfilter2's two switch rows (clkgen2) beside
# the one row of kemscfilter (clkgen), extracted and on the schematic, at
# the rows' corners, the three corners and the crossings; clkgen2 with its
# phase routes raised from 40 to 100 fF at ss and 125 C; then phases2, the
# phases on the whole kemscfilter2 with every leaf extracted. The scratch
# configuration adds the crossings to kemscfilter2.toml. Every corner is
# given its own temperature with
# --at, because clkgen2's rows would otherwise run each corner at both of
# their temperatures.
CLOCK2_CONFIG    := signoff/kemscfilter2.toml
CLOCK2_CROSSINGS := build/runs/crossings2_clock.toml
CLOCK2_AT        := "--corner ff --at temp=-40" "--corner ss --at temp=125" \
                    "--corner tt --at temp=27" \
                    "--corner ss$(,)ff_cold$(,)ss_passive_low --at temp=-40" \
                    "--corner ff$(,)ss_hot$(,)ff_low_hot$(,)ff_passive_high --at temp=125"
CLOCK2_CELLS      = sed -n 2p $$(ls $(1)/spec/*/*/cells.spice | head -n 1)

$(CLOCK2_CROSSINGS): benches/crossings.toml $(CLOCK2_CONFIG)
	@mkdir -p $(@D)
	sed 's|^include = .*|include = "$(CLOCK2_CONFIG)"|' $< > $@
	signoff validate $@

clkgen2_load: netlist layout $(CLOCK2_CROSSINGS)
	$(call record, \
	  echo "clkgen: benches/clkgen.sp$(,) one switch row and 20 fF routes (benches/crossings.toml on kemscfilter.toml)"; \
	  echo "clkgen2: benches/clkgen2.sp$(,) two switch rows and 40 fF routes ($(CLOCK2_CROSSINGS))$(,) or croute each"; \
	  echo "phases2: benches/phases2.sp$(,) the whole kemscfilter2 with its routes estimated"; \
	  run=0; \
	  for at in $(CLOCK2_AT); do \
	    for view in "" --schematic; do \
	      run=$$((run + 1)); \
	      out=build/runs/clkgen2_load/$$run; \
	      $(call simulate,benches/crossings.toml clkgen $$at $$view --out $$out.clkgen -j 2) || exit 1; \
	      $(call simulate,$(CLOCK2_CROSSINGS) clkgen2 $$at $$view --out $$out.clkgen2 -j 2) || exit 1; \
	      echo "cells.spice: $$($(call CLOCK2_CELLS,$$out.clkgen2))"; \
	    done; \
	  done; \
	  $(call simulate,$(CLOCK2_CONFIG) clkgen2 --corner ss --at temp=125 --at croute=40f$(,)60f$(,)80f$(,)100f --out build/runs/clkgen2_load/croute -j 2) || exit 1; \
	  $(call simulate,$(CLOCK2_CROSSINGS) phases2 --corner ss_hot$(,)ff_cold --out build/runs/clkgen2_load/phases2 -j 2) || exit 1; \
	  echo "cells.spice: $$(grep -h '^\* kemscfilter_' build/runs/clkgen2_load/phases2/spec/phases2/ss_hot*/cells.spice | tr '\n' ' ')")

# Long benches at the settings that they had before (reltol 1e-3, a 2 ns
# step), at the decks' own and at a reference (reltol 1e-5, 2 ns): tt, and
# step and pd also at ss and ff. thd reaches the injection deck of the
# model. pd runs at its rows' own corners, because at tt the ff row's
# 3 uA limit makes signoff read a 2 nA current as printed in the wrong unit.
# second holds kemscfilter2's step and tone at tt.
ACCURACY_LONG      := tone testmode supply wake clkstop thd
ACCURACY_OLD       := --at reltol=1e-3 --at tmax=2n
ACCURACY_REFERENCE := --at reltol=1e-5 --at tmax=2n
ACCURACY_GROUPS    := tt corners sweep core second
ACCURACY_DECKS     := $(addprefix benches/,$(addsuffix .sp,step tone testmode supply pd wake clkstop sweep core step2 tone2) model/injection.sp)
# After a deck is tightened, ACCURACY_SETTINGS=new reruns its own settings
# alone against the old and reference runs kept in build/runs, which do not
# read the decks' defaults. ACCURACY_SIMULATE=second simulates that group
# alone. Each setting's runs of a group keep the revision that made them.
ACCURACY_SETTINGS  ?= old new reference
ACCURACY_SIMULATE  ?= $(ACCURACY_GROUPS)
accuracy: netlist layout
	$(call record, \
	  echo "Leaves extracted$(,) top routes estimated (kemscfilter.toml); the core extracted with the buffer and bias from their schematics (kemscfilter_core.toml)."; \
	  echo "Settings: old $(ACCURACY_OLD)$(,) new the decks' own$(,) reference $(ACCURACY_REFERENCE)."; \
	  echo "Simulated by this make: $(ACCURACY_SETTINGS)$(,) groups $(ACCURACY_SIMULATE)."; \
	  echo "The decks' own:"; \
	  grep -H -E '^\.param (reltol|tmax) ' $(ACCURACY_DECKS) | sed 's/  */ /g; s/^/  /'; \
	  for setting in $(ACCURACY_SETTINGS); do \
	    case $$setting in \
	      (old) at="$(ACCURACY_OLD)" ;; \
	      (new) at="" ;; \
	      (reference) at="$(ACCURACY_REFERENCE)" ;; \
	    esac; \
	    for group in $(ACCURACY_SIMULATE); do \
	      out=build/runs/accuracy.$$setting.$$group; \
	      case $$group in \
	        (tt) $(call simulate,signoff/kemscfilter.toml $(ACCURACY_LONG) --corner tt --samples 0 --at fclk=1e6 $$at --out $$out -j 3) || exit 1 ;; \
	        (corners) $(call simulate,signoff/kemscfilter.toml step pd --samples 0 --at fclk=1e6 $$at --out $$out -j 3) || exit 1 ;; \
	        (sweep) $(call simulate,signoff/kemscfilter.toml sweep --corner tt --at ratio=0.05 $$at --out $$out -j 1) || exit 1 ;; \
	        (core) $(call simulate,signoff/kemscfilter_core.toml core --corner tt $$at --out $$out -j 1) || exit 1 ;; \
	        (second) $(call simulate,signoff/kemscfilter2.toml step2 tone2 --corner tt --samples 0 --at fclk=1e6 $$at --out $$out -j 2) || exit 1 ;; \
	        (*) echo "no accuracy group $$group"; exit 1 ;; \
	      esac; \
	      echo $(REVISION) > $$out.revision; \
	    done; \
	  done; \
	  for group in $(ACCURACY_GROUPS); do \
	    for setting in old new reference; do \
	      revision=$$(cat build/runs/accuracy.$$setting.$$group.revision) || exit 1; \
	      echo "$$group: $$setting runs made at revision $$revision"; \
	    done; \
	  done; \
	  for group in $(ACCURACY_GROUPS); do \
	    runs="build/runs/accuracy.old.$$group build/runs/accuracy.new.$$group build/runs/accuracy.reference.$$group"; \
	    echo "$$ $(PYTHON) -m kemscfilter.accuracy $$runs"; \
	    $(PYTHON) -m kemscfilter.accuracy $$runs || exit 1; \
	  done)

# the clock generator's current in power-down and its wake delay at the
# corners and the crossings, on its schematic and extracted
CLKGEN_CROSSINGS := ss_hot$(,)ff_low_hot$(,)ff_cold$(,)ss_passive_low$(,)ff_passive_high
clkgen_pd: netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter_clkgen.toml clkgen_pd --corner tt$(,)ss$(,)ff --schematic --out build/runs/clkgen_pd -j 2); \
	  $(call simulate,benches/crossings.toml clkgen_pd --corner $(CLKGEN_CROSSINGS) --schematic --out build/runs/clkgen_pd.crossings -j 2); \
	  $(call simulate,signoff/kemscfilter_clkgen.toml clkgen_pd --corner tt$(,)ss$(,)ff --out build/runs/clkgen_pd.extracted -j 2); \
	  $(call simulate,benches/crossings.toml clkgen_pd --corner $(CLKGEN_CROSSINGS) --out build/runs/clkgen_pd.extracted.crossings -j 2))

# EN falling and rising at eight points of one clock period, with TM low
# and high, at ff, 1.98 V and -40 C on the extracted clock generator
EN_EDGES := 0$(,)0.125$(,)0.25$(,)0.375$(,)0.5$(,)0.625$(,)0.75$(,)0.875
en_edges: netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter_clkgen.toml en_edge --corner ff --at temp=-40 --at edge=$(EN_EDGES) --at tm=0$(,)1 --out build/runs/en_edges -j 2); \
	  $(call simulate,benches/crossings.toml wake --corner ff_low_hot --out build/runs/en_edges.wake -j 1))

# the filter after a 10 us supply ramp, EN tied high, EN and TM tied high,
# and EN rising 20 us after the ramp, at the fast cold and slow hot crossings
startup: netlist layout
	$(call record, \
	  $(call simulate,benches/crossings.toml startup --corner ff_cold$(,)ss_hot --at case=1$(,)2$(,)3 --samples 0 --out build/runs/startup -j 2))

# every configuration whole, with each item and the time of each run
signoff_runs: netlist layout $(TOPS:%=build/views/%.lef)
	$(call record, for config in $(CONFIGS); do \
	  echo "$$ signoff run $$config -v"; \
	  bash -c 'TIMEFORMAT="== $$0: %R s wall$(,) %U s user CPU$(,) %S s system CPU"; \
	           time signoff run "$$0" -v' $$config > $(RUNS_LOG) 2>&1; status=$$?; \
	  cat $(RUNS_LOG); \
	  [ $$status -eq 0 ] || exit 1; \
	done)

# mismatch at ss, 1.62 V: 300 samples cold, 100 hot
mc300: netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter.toml step --corner ss --at temp=-40 --samples 300 --out build/runs/mc300.cold -j $(JOBS)); \
	  $(PYTHON) -m kemscfilter.spread build/runs/mc300.cold/spec/values.csv mc_offset mc_f3db || exit 1; \
	  $(call simulate,signoff/kemscfilter.toml step --corner ss --at temp=125 --samples 100 --out build/runs/mc300.hot -j $(JOBS)); \
	  $(PYTHON) -m kemscfilter.spread build/runs/mc300.hot/spec/values.csv mc_offset mc_f3db || exit 1)

# kemscfilter2 at tt: the step with each section's ratio from the fit, and the tone
kemscfilter2_typical: netlist layout
	$(call record, \
	  echo "Leaves extracted$(,) top routes estimated (kemscfilter2.toml)."; \
	  $(call simulate,signoff/kemscfilter2.toml step2 tone2 --corner tt --at fclk=1e6 --out build/runs/kemscfilter2_typical -j 2))

# kemscfilter2's mismatch at ss, 1.62 V: 40 samples cold and 40 hot
kemscfilter2_mc: netlist layout
	$(call record, \
	  $(call simulate,benches/mc2.toml step2 --corner ss --at fclk=1e6 --samples 40 --out build/runs/kemscfilter2_mc -j $(JOBS)); \
	  $(PYTHON) -m kemscfilter.spread build/runs/kemscfilter2_mc/spec/values.csv mc_offset2 mc_f3db2 --each || exit 1)

# kemscfilter2's model against its transistor step at the three corners
model2: netlist layout
	$(call record, \
	  echo "Leaves extracted: the parameter decks and the transistor step simulate the drawn leaves from their extraction$(,) top routes estimated."; \
	  $(call simulate,signoff/kemscfilter2.toml agree2 --corner tt$(,)ss$(,)ff --at fclk=1e6 --out build/runs/model2 -j 3))

# the step bench at its schedule and at the earlier one of 40 cycles before
# the step and 100 after, every corner
step_schedule: netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter.toml step --samples 0 --at fclk=1e6 --out build/runs/step_schedule -j 3); \
	  $(call simulate,signoff/kemscfilter.toml step --samples 0 --at fclk=1e6 --at tstep=45.01e-6 --at tend=146e-6 --out build/runs/step_schedule.earlier -j 3))

# both test-mode benches at their schedules and at the earlier ones (150
# clocked cycles for kemscfilter, 180 for kemscfilter2), every corner
testmode_schedule: netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter.toml testmode --samples 0 --at fclk=1e6 --at vin=0.2$(,)0.4$(,)0.6 --out build/runs/testmode_schedule -j 4); \
	  $(call simulate,signoff/kemscfilter.toml testmode --samples 0 --at fclk=1e6 --at vin=0.2$(,)0.4$(,)0.6 --at tend=165.5e-6 --out build/runs/testmode_schedule.earlier -j 4); \
	  $(call simulate,signoff/kemscfilter2.toml testmode2 --samples 0 --at fclk=1e6 --at vin=0.2$(,)0.4$(,)0.6 --out build/runs/testmode2_schedule -j 4); \
	  $(call simulate,signoff/kemscfilter2.toml testmode2 --samples 0 --at fclk=1e6 --at vin=0.2$(,)0.4$(,)0.6 --at tend=195.5e-6 --out build/runs/testmode2_schedule.earlier -j 4))

# one 2 MHz step record, fitted at the end of phi1 and at the end of phi2
TWOPHASE_RUN := build/runs/twophase/spec/step/tt_fclk_2000000.0
twophase: netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter.toml step --corner tt --at fclk=2e6 --samples 0 --out build/runs/twophase -j 1); \
	  for phase in 1 2; do \
	    echo "$$ $(PYTHON) -m kemscfilter.post step --dir $(TWOPHASE_RUN) --phase $$phase"; \
	    SIGNOFF_VDD=1.8 SIGNOFF_FCLK=2e6 $(PYTHON) -m kemscfilter.post step --dir $(TWOPHASE_RUN) --phase $$phase \
	      > build/runs/twophase.$$phase || { cat build/runs/twophase.$$phase; exit 1; }; \
	    cat build/runs/twophase.$$phase; \
	  done; \
	  awk -F' = ' '$$1 == "f3db_hz" { f[FILENAME] = $$2 } \
	    END { a = f["build/runs/twophase.1"]; b = f["build/runs/twophase.2"]; \
	          printf "f-3dB at the end of phi2 less at the end of phi1: %.3f %%\n"$(,) 100 * (b / a - 1) }' \
	    build/runs/twophase.1 build/runs/twophase.2)

# clocked offset carried by leakage (C1 takes it back every cycle)
leakage: netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter.toml leak --corner tt$(,)ff --at temp=27$(,)125 --schematic --out build/runs/leak.schematic -j 4); \
	  $(call simulate,signoff/kemscfilter.toml leak --corner tt$(,)ff --at temp=27$(,)125 --out build/runs/leak.extracted -j 4); \
	  $(call simulate,signoff/kemscfilter.toml testmode --corner ff --at temp=27$(,)125 --at fclk=0.25e6$(,)1e6 --at vin=0.4 --schematic --out build/runs/leakage.schematic -j 4); \
	  $(call simulate,signoff/kemscfilter.toml testmode --corner ff --at temp=27$(,)125 --at fclk=0.25e6$(,)1e6 --at vin=0.4 --out build/runs/leakage.extracted -j 4))

# the filter at an IBIAS of 4 and 6 uA, every corner
IBIAS_AT := --corner tt$(,)ss$(,)ff --at isink=4e-6$(,)6e-6 --samples 0
ibias: netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter.toml step $(IBIAS_AT) --at fclk=1e6 --out build/runs/ibias.step -j $(JOBS)); \
	  $(call simulate,signoff/kemscfilter.toml testmode supply $(IBIAS_AT) --at fclk=1e6 --at vin=0.4 --out build/runs/ibias -j $(JOBS)); \
	  $(call simulate,signoff/kemscfilter.toml loop $(IBIAS_AT) --at vin=0.2$(,)0.6 --out build/runs/ibias.loop -j $(JOBS)); \
	  $(call simulate,signoff/kemscfilter.toml testmode $(IBIAS_AT) --at fclk=1e6 --at vin=0.2$(,)0.6 --out build/runs/ibias.range -j $(JOBS)); \
	  $(call simulate,signoff/kemscfilter.toml step $(IBIAS_AT) --at fclk=0.25e6$(,)2e6 --out build/runs/ibias.tuning -j $(JOBS)); \
	  $(call simulate,signoff/kemscfilter.toml tone $(IBIAS_AT) --at fclk=1e6 --out build/runs/ibias.tone -j $(JOBS)); \
	  $(call simulate,signoff/kemscfilter.toml pd $(IBIAS_AT) --at fclk=1e6 --out build/runs/ibias.pd -j $(JOBS)); \
	  $(call simulate,signoff/kemscfilter.toml wake $(IBIAS_AT) --at fclk=1e6 --at vin=0.4 --out build/runs/ibias.wake -j $(JOBS)))

# VOUT's drift with CLK stopped low (PHI2 held) and high (PHI1 held)
clkstop: netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter.toml clkstop --corner tt$(,)ff --at stop=0$(,)1 --out build/runs/clkstop -j 4))

# the buffer's input capacitance on the schematic
bufcap: netlist
	$(call record, \
	  $(call simulate,signoff/kemscfilter.toml bufcap --corner tt$(,)ss$(,)ff --schematic --out build/runs/bufcap -j 3))

# Buffer and bias in power-down, item by item, and the wake after EN rises;
# the pass switch candidates; the loop on the extracted cells; the power-down
# bench on a copy with the planted pass switch fault.
PD_FAULT := build/variants/bias_pd_path
bias_buffer_pd: netlist layout
	$(call patched_copy,$(PD_FAULT),tests/faults/bias_pd_path.patch)
	$(MAKE) -s -C $(PD_FAULT) netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter_buffer.toml buffer_pd --corner tt$(,)ss$(,)ff --schematic --out build/runs/bias_buffer_pd -j 2); \
	  $(call simulate,signoff/kemscfilter_buffer.toml buffer_pd --corner ff --at vdd=1.62 --at temp=125 --schematic --out build/runs/bias_buffer_pd.low -j 1); \
	  $(call simulate,signoff/kemscfilter_buffer.toml pass_switch --corner tt$(,)ss$(,)ff --schematic --out build/runs/pass_switch -j 2); \
	  $(call simulate,signoff/kemscfilter_buffer.toml loop --corner tt$(,)ss$(,)ff --out build/runs/bias_buffer_loop -j 2); \
	  echo "== copy with tests/faults/bias_pd_path.patch"; \
	  cd $(PD_FAULT) && \
	  $(call simulate,signoff/kemscfilter_buffer.toml buffer_pd --corner tt$(,)ss$(,)ff --schematic --out build/runs/bias_buffer_pd -j 2))

# the model's benches at the three corners, with the CPU time of each run
model: netlist layout
	$(call record, \
	  echo "Leaves extracted: the parameter decks and the transistor step simulate the drawn core$(,) buffer$(,) bias and clock generator from their extraction."; \
	  for corner in tt ss ff; do \
	  $(call simulate,signoff/kemscfilter.toml noise agree thd --corner $$corner --out build/runs/model.$$corner -j 2) || exit 1; \
	  grep -H 'ngspice CPU' build/runs/model.$$corner/spec/*/*/command.log | sed 's|^build/runs/||; s|/command.log:| |'; \
	done)

# core bench and capacitances, schematic against the extracted layout
core_extracted: netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter_core.toml core corecap --corner tt$(,)ss$(,)ff --schematic --out build/runs/core.schematic -j 3); \
	  $(call simulate,signoff/kemscfilter_core.toml core corecap --corner tt$(,)ss$(,)ff --out build/runs/core.extracted -j 3); \
	  echo "$$ signoff extract signoff/kemscfilter_core.toml kemscfilter_core"; \
	  signoff extract signoff/kemscfilter_core.toml kemscfilter_core > $(RUNS_LOG) 2>&1 || { cat $(RUNS_LOG) >&2; exit 1; }; \
	  echo "$$ $(PYTHON) -m kemscfilter.netcap build/extracted/kemscfilter_core.spice ctop X"; \
	  $(PYTHON) -m kemscfilter.netcap build/extracted/kemscfilter_core.spice ctop X || exit 1)

# Seeded draws of the 32 MIM units on the extracted core's parasitics, at
# the plan's 0.28 % per unit and at the 0.047 % of the kit's model.
SPREAD_RUN := build/runs/mim_ratio_spread/spec/corecap
mim_ratio_spread: netlist layout
	$(call record, \
	  echo "Simulations load sky130_fd_pr__cap_mim_m3_1 of the kit's combined continuous models$(,) whose"; \
	  echo "unit sigma is sw_mm_cmim / sqrt(W L) with sw_mm_cmim = 4.7e-3 um$(,) 0.047 % for a 10 x 10 um unit."; \
	  echo "The plan budgets 0.28 % per unit. Both are drawn below$(,) each from the corecap figures of the extracted core."; \
	  $(call simulate,signoff/kemscfilter_core.toml corecap --corner tt$(,)ss$(,)ff --out build/runs/mim_ratio_spread -j 2); \
	  for sigma in 0.28 0.047; do \
	    echo "$$ $(PYTHON) -m kemscfilter.ratio_spread $(SPREAD_RUN)/tt $(SPREAD_RUN)/ss $(SPREAD_RUN)/ff --unit-sigma $$sigma"; \
	    $(PYTHON) -m kemscfilter.ratio_spread $(SPREAD_RUN)/tt $(SPREAD_RUN)/ss $(SPREAD_RUN)/ff \
	      --unit-sigma $$sigma || exit 1; \
	  done)

# the planted faults, each patched into a copy with the core extracted
faults: netlist layout
	$(call record, for config in kemscfilter kemscfilter_core; do \
	  echo "$$ signoff run signoff/$$config.toml --only faults -v"; \
	  signoff run signoff/$$config.toml --only faults -v --out build/runs/faults.$$config \
	    > $(RUNS_LOG) 2>&1 || { cat $(RUNS_LOG) >&2; exit 1; }; \
	  cat $(RUNS_LOG); \
	done)

# S2 without its CTOP dummy, on a patched copy of the schematic
VARIANT := build/variants/no_ctop_dummy
ctop_dummy_removed:
	$(call patched_copy,$(VARIANT),benches/variants/no_ctop_dummy.patch)
	$(MAKE) -C $(VARIANT) netlist
	$(call record, cd $(VARIANT) && \
	  $(call simulate,signoff/kemscfilter.toml testmode --corner tt$(,)ff --at vin=0.4 --schematic --out build/runs/testmode -j 2))

# kemscfilter2 with the core's VIN-side dummy on PHI1, on a patched copy of
# the core's schematic and layout, beside the product at the same points
VIN_DUMMY := build/variants/vin_dummy_phase
vin_dummy_phase: netlist layout
	$(call patched_copy,$(VIN_DUMMY),benches/variants/vin_dummy_phase.patch)
	$(MAKE) -s -C $(VIN_DUMMY) netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter2.toml testmode2 --corner tt$(,)ss$(,)ff --at vin=0.4 --out build/runs/vin_dummy_phase.product -j 3); \
	  echo "== copy with benches/variants/vin_dummy_phase.patch"; \
	  cd $(VIN_DUMMY) && \
	  $(call simulate,signoff/kemscfilter2.toml testmode2 --corner tt$(,)ss$(,)ff --at vin=0.4 --out build/runs/vin_dummy_phase -j 3))

# Everything on X besides C2, and two buffer variants that would lower it:
# the pair's well on its source and the pair at half its gate area.
CX_VARIANTS := pair_well_on_source pair_half_area
cx_attempts: netlist layout
	@for variant in $(CX_VARIANTS); do \
	  $(call patched_copy,build/variants/$$variant,benches/variants/$$variant.patch) && \
	  $(MAKE) -s -C build/variants/$$variant netlist || exit 1; \
	done
	$(call record, \
	  $(call simulate,signoff/kemscfilter.toml bufcap --corner tt$(,)ss$(,)ff --out build/runs/cx.bufcap -j 3); \
	  $(call simulate,signoff/kemscfilter.toml agree --corner tt --out build/runs/cx.agree -j 1); \
	  for variant in $(CX_VARIANTS); do \
	    echo "== variant $$variant (benches/variants/$$variant.patch)$(,) buffer and bias from the schematic"; \
	    ( cd build/variants/$$variant && \
	      $(call simulate,signoff/kemscfilter.toml bufcap --corner tt$(,)ss$(,)ff --schematic --out build/runs/bufcap -j 3); \
	      $(call simulate,benches/crossings.toml margin --corner ff_low_hot --at vin=0.2$(,)0.6 --schematic --out build/runs/margin -j 2) ) || exit 1; \
	  done)

# The model under the S2 dummy fault: the model's offset moves with the
# transistors', because its injection term comes from the faulty core.
FAULT_COPY := build/variants/s2_dummy_phase
fault_model:
	$(call patched_copy,$(FAULT_COPY),tests/faults/s2_dummy_phase.patch)
	$(MAKE) -C $(FAULT_COPY) netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter.toml agree --corner tt --out build/runs/agree.intact -j 1); \
	  cd $(FAULT_COPY) && \
	  $(call simulate,signoff/kemscfilter.toml agree --corner tt --out build/runs/agree.fault -j 1))

# ============================================================================
# Datasheet curves at the typical corner, recorded under runs/
# ============================================================================
SWEEP_RATIOS := 0.005,0.01,0.02,0.05,0.1,0.2,0.45
CURVE_CLOCKS := 2.5e5,5e5,1e6,1.5e6,2e6
CURVE_STEP   := build/runs/curves.step/spec/step/tt_fclk_1000000.0/step.dat

.PHONY: curves
curves: netlist layout
	$(call record, \
	  $(call simulate,signoff/kemscfilter.toml step --corner tt --at fclk=$(CURVE_CLOCKS) --samples 0 --out build/runs/curves.step -j $(JOBS)); \
	  cp $(RUNS_LOG) build/runs/curves.step.log; \
	  $(call simulate,signoff/kemscfilter.toml sweep --corner tt --at ratio=$(SWEEP_RATIOS) --out build/runs/curves.sweep -j $(JOBS)); \
	  cp $(RUNS_LOG) build/runs/curves.sweep.log; \
	  $(call simulate,signoff/kemscfilter.toml agree --corner tt --out build/runs/curves.agree -j 1); \
	  cp $(RUNS_LOG) build/runs/curves.agree.log)
	$(PYTHON) -m kemscfilter.plot $(CURVE_STEP) doc/step_response.png --vdd 1.8 --fclk 1e6
	$(PYTHON) -m kemscfilter.curves tuning build/runs/curves.step.log doc/tuning.png
	$(PYTHON) -m kemscfilter.curves response build/runs/curves.sweep.log doc/response.png --fclk 1e6 \
	  --model-log build/runs/curves.agree.log

# kemscfilter2 at tt: the step, a sweep of the same ratios and the model's
# recursion. 0.005 is the lowest ratio with a whole tone period in the 200
# samples, so no point lies below the 3.7 kHz cutoff. The figures are made
# inside the record, which keeps their f-3dB and each gain against the
# equation and the model. The model's a1 and a2 are read from the agree2
# run's own log, because signoff sim prints 5 digits.
CURVE2_STEP  := build/runs/curves2.step/spec/step2/tt_fclk_1000000.0/step2.dat
CURVE2_MODEL := build/runs/curves2.agree/spec/agree2/tt_fclk_1000000.0/command.log
CURVE2_NOTE  = make curves2 at revision $(REVISION), tt: transistors, leaves extracted, top routes estimated (kemscfilter2.toml)

.PHONY: curves2
curves2: netlist layout
	$(call record, \
	  echo "Leaves extracted$(,) top routes estimated (kemscfilter2.toml)."; \
	  $(call simulate,signoff/kemscfilter2.toml step2 --corner tt --at fclk=1e6 --samples 0 --out build/runs/curves2.step -j 1); \
	  $(call simulate,signoff/kemscfilter2.toml sweep2 --corner tt --at ratio=$(SWEEP_RATIOS) --out build/runs/curves2.sweep -j 3); \
	  cp $(RUNS_LOG) build/runs/curves2.sweep.log; \
	  $(call simulate,signoff/kemscfilter2.toml agree2 --corner tt --at fclk=1e6 --out build/runs/curves2.agree -j 1); \
	  for command in "plot $(CURVE2_STEP) doc/kemscfilter2_step.png --bench step2 --vdd 1.8 --fclk 1e6" \
	                 "curves response2 build/runs/curves2.sweep.log doc/kemscfilter2_response.png --fclk 1e6 --model-log $(CURVE2_MODEL)"; do \
	    echo "$$ $(PYTHON) -m kemscfilter.$$command --note \"$(CURVE2_NOTE)\""; \
	    $(PYTHON) -m kemscfilter.$$command --note "$(CURVE2_NOTE)" || exit 1; \
	  done)

# estimated wire loads of the hand-written top against the drawn routes
EXTRACTED := build/extracted
ROUTE_LEAVES := kemscfilter_core:kemscfilter_core kemscfilter_buffer:kemscfilter_buffer \
                kemscfilter_buffer:kemscfilter_bias kemscfilter_clkgen:kemscfilter_clkgen
ROUTE_LEAF_NETLISTS := $(addprefix $(EXTRACTED)/,kemscfilter_clkgen.spice kemscfilter_core.spice \
                       kemscfilter_buffer.spice kemscfilter_bias.spice)

# $(1): configuration and top cell as CONFIG:CELL
define route_extract
for pair in $(1) $(ROUTE_LEAVES); do \
  echo "$$ signoff extract signoff/$${pair%%:*}.toml $${pair##*:}"; \
  signoff extract signoff/$${pair%%:*}.toml $${pair##*:} > $(RUNS_LOG) 2>&1 || { cat $(RUNS_LOG) >&2; exit 1; }; \
done
endef

routes: netlist layout
	$(call record, \
	  $(call route_extract,kemscfilter_top:kemscfilter); \
	  echo "$$ $(PYTHON) -m kemscfilter.routes $(EXTRACTED)/kemscfilter.spice spice/kemscfilter.spice ..."; \
	  $(PYTHON) -m kemscfilter.routes $(EXTRACTED)/kemscfilter.spice spice/kemscfilter.spice \
	    $(ROUTE_LEAF_NETLISTS) || exit 1)

routes2: netlist layout
	$(call record, \
	  $(call route_extract,kemscfilter2_top:kemscfilter2); \
	  echo "$$ $(PYTHON) -m kemscfilter.routes $(EXTRACTED)/kemscfilter2.spice spice/kemscfilter2.spice ... --cell kemscfilter2"; \
	  $(PYTHON) -m kemscfilter.routes $(EXTRACTED)/kemscfilter2.spice spice/kemscfilter2.spice \
	    $(ROUTE_LEAF_NETLISTS) --cell kemscfilter2 || exit 1)
