* kemscfilter wake-up from power-down
.include "fixture.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Test mode to 5 us and 10 clocked cycles, then 100 us of power-down with
* CLK running. After EN rises the run goes on for 101 cycles: the last one
* gives the settled VOUT, and wake_us is the last time before it that VOUT
* lies more than 1 mV away.
.param fclk     = 1e6
.param vin      = 0.4
.param tper     = {1/fclk}
.param ttm      = 5u
.param t_en_off = {ttm + 10*tper + 10n}
.param t_en_on  = {t_en_off + 100u}
.param tend     = {t_en_on + 101*tper}
.csparam t_en_on = {t_en_on}
.csparam tper    = {tper}

vtm  tms  0 pwl(0 {vdd} {ttm - tper/2} {vdd} {ttm - tper/2 + 2n} 0)
vclk clks 0 pulse(0 {vdd} {ttm} 2n 2n {tper/2 - 2n} {tper})
vsig vsig 0 {vin}

.save v(vout)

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
let tfinal = t_en_on + 100*tper
let tfrom  = tfinal - tper
meas tran vout_final avg v(vout) from=$&tfrom to=$&tfinal
let outside = abs(v(vout) - vout_final) gt 1m
let late    = time * outside * (time le tfinal)
let wake_us = 1e6*(vecmax(late) - t_en_on)
echo "wake_us = $&wake_us"
.endc
.end
