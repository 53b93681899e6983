* kemscfilter2 step response, second-order fit and offset
.include "fixture2.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Test mode presets every node at 0.3 V, 20 cycles follow, and the step
* lands 10 ns after a CLK rise, so it is sampled by that phi1. What is
* left of the release from test mode decays through the same recursion,
* which the fit takes in. 160 cycles follow the step, about four time
* constants of the slow pole, because the offset read from the fit
* spreads more on a shorter record.
.param fclk  = 1e6
.param tper  = {1/fclk}
.param ttm   = 5u
.param tstep = {ttm + 20*tper + 10n}
.param tend  = {ttm + 181*tper}

vtm  tms  0 pwl(0 {vdd} {ttm - tper/2} {vdd} {ttm - tper/2 + 2n} 0)
vclk clks 0 pulse(0 {vdd} {ttm} 2n 2n {tper/2 - 2n} {tper})
vsig vsig 0 pwl(0 0.3 {tstep} 0.3 {tstep + 2n} 0.5)

.save v(vsig) v(vout) v(xdut.phi1) v(xdut.phi2)

* ----------------------------------------------------------------------------
* Tolerance and maximum step
* ----------------------------------------------------------------------------
.param reltol = 1e-4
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
wrdata step2.dat vin vout phi1 phi2
.endc
.end
