* kemscfilter output drift with the clock stopped
.include "fixture.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Test mode to 5 us and 40 clocked cycles, then CLK stops at the level
* stop (0 holds PHI2 closed, 1 holds PHI1 closed) for 200 us. It stops in
* the middle of that level's half period, so the hold starts without an
* edge. The drift is taken from 20 to 200 us after the stop.
.param fclk  = 1e6
.param vin   = 0.4
.param stop  = 0
.param tper  = {1/fclk}
.param ttm   = 5u
.param tstop = {ttm + 40*tper + (3 - 2*stop)*tper/4}
.param tend  = {tstop + 200u}

vtm   tms  0 pwl(0 {vdd} {ttm - tper/2} {vdd} {ttm - tper/2 + 2n} 0)
vclk  clkp 0 pulse(0 {vdd} {ttm} 2n 2n {tper/2 - 2n} {tper})
* CLK follows the pulse until tstop, then holds the level stop
bclk  clks 0 v = {stop*vdd} + (time < {tstop}) * (v(clkp) - {stop*vdd})
vsig  vsig 0 {vin}

.save v(vout) v(vsig)

* ----------------------------------------------------------------------------
* Tolerance and maximum step
* ----------------------------------------------------------------------------
.param reltol = 1e-4
.param tmax   = {tper/20}
.options reltol={reltol}
.tran 2n {tend} 0 {tmax}

.meas tran vout_early avg par('v(vout) - v(vsig)') from={tstop + 19u} to={tstop + 20u}
.meas tran vout_late  avg par('v(vout) - v(vsig)') from={tend - 1u}   to={tend}
.meas tran offset_stop_mv param='1000*vout_early'
.meas tran drift_mv       param='1000*(vout_late - vout_early)'
.meas tran drift_mv_per_ms param='1000*(vout_late - vout_early)/0.18'
.end
