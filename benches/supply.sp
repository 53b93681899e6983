* kemscfilter supply current, clocked
.include "fixture.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Averaged over 20 whole periods after 20 cycles, from a transient because a
* failed operating point would pass silently to a transient one.
.param fclk = 1e6
.param vin  = 0.4
.param tper = {1/fclk}
.param ttm  = 5u
.param tend = {ttm + 40*tper}

vtm  tms  0 pwl(0 {vdd} {ttm - tper/2} {vdd} {ttm - tper/2 + 2n} 0)
vclk clks 0 pulse(0 {vdd} {ttm} 2n 2n {tper/2 - 2n} {tper})
vsig vsig 0 {vin}

.save i(vdd)

* ----------------------------------------------------------------------------
* Tolerance and maximum step
* ----------------------------------------------------------------------------
.param reltol = 1e-4
.param tmax   = {tper/20}
.options reltol={reltol}
.tran 2n {tend} 0 {tmax}

.meas tran idd avg i(vdd) from={ttm + 20*tper} to={tend}
.meas tran idd_ua param='-1e6*idd'
.end
