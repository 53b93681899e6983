* kemscfilter2 magnitude response, one tone of a sweep
.include "fixture2.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Test mode presets every node at 0.4 V and the tone starts with the clock.
* The slow pole's time constant is 42 cycles, so 400 cycles settle it
* before 200 samples are taken. Every ratio of the sweep puts a whole
* number of tone periods in 200 samples.
.param fclk  = 1e6
.param ratio = 0.05
.param tper  = {1/fclk}
.param ttm   = 5u
.param tend  = {ttm + 602*tper}

vtm   tms  0 pwl(0 {vdd} {ttm - tper/2} {vdd} {ttm - tper/2 + 2n} 0)
vclk  clks 0 pulse(0 {vdd} {ttm} 2n 2n {tper/2 - 2n} {tper})
vtone vsig 0 sin(0.4 0.1 {ratio*fclk} {ttm})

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
wrdata sweep2.dat vin vout phi1 phi2
.endc
.end
