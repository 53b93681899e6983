* kemscfilter step response, pole fit and offset
.include "fixture.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Test mode presets C2 at 0.3 V, 20 cycles follow, and the step lands 10 ns
* after a CLK rise, so it is sampled by that phi1. 80 cycles follow the step,
* five time constants of the pole. What is left of the release from test
* mode decays through the same pole, which the fit takes in. Against 40
* and 100 cycles the figures move by 0.002 points of f-3dB and 0.002 mV of
* offset at most (runs/step_schedule.txt).
.param fclk  = 1e6
.param tper  = {1/fclk}
.param ttm   = 5u
.param tstep = {ttm + 20*tper + 10n}
.param tend  = {ttm + 101*tper}

vtm  tms  0 pwl(0 {vdd} {ttm - tper/2} {vdd} {ttm - tper/2 + 2n} 0)
vclk clks 0 pulse(0 {vdd} {ttm} 2n 2n {tper/2 - 2n} {tper})
vsig vsig 0 pwl(0 0.3 {tstep} 0.3 {tstep + 2n} 0.5)

.save v(vsig) v(vout) v(xdut.phi1) v(xdut.phi2)

* ----------------------------------------------------------------------------
* Tolerance and maximum step
* ----------------------------------------------------------------------------
* reltol is 7e-5, not the 1e-4 of the other long decks, because at 1e-4 the
* clocked offset at ff lands 0.021 mV from the reference run at 1e-5 and a
* 25 ns step does not move it. At 7e-5 it lands 0.013 mV away for about
* 10 % more CPU time, against about 30 % more at 5e-5.
.param reltol = 7e-5
.param tmax   = {tper/20}
.options reltol={reltol}
.tran 2n {tend} 0 {tmax}

.control
run
rusage time
let vin  = v(vsig)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
set wr_singlescale
set wr_vecnames
wrdata step.dat vin vout phi1 phi2
.endc
.end
