* kemscfilter power-down current and output
.include "fixture.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Test mode to 5 us, 20 clocked cycles, then EN falls with CLK still running.
* The VDD current and VOUT are averaged over the last 10 of 50 periods in
* power-down, from a transient because a failed operating point would pass
* silently to a transient one.
.param fclk     = 1e6
.param vin      = 0.4
.param tper     = {1/fclk}
.param ttm      = 5u
.param t_en_off = {ttm + 20*tper + 10n}
.param tend     = {t_en_off + 50*tper}

vtm  tms  0 pwl(0 {vdd} {ttm - tper/2} {vdd} {ttm - tper/2 + 2n} 0)
vclk clks 0 pulse(0 {vdd} {ttm} 2n 2n {tper/2 - 2n} {tper})
vsig vsig 0 {vin}

.save i(vdd) v(vout)

* ----------------------------------------------------------------------------
* Tolerance and maximum step
* ----------------------------------------------------------------------------
* Tighter than the other long decks, because the power-down current at tt
* and ss is a few nA or less with CLK still running. With reltol 1e-4 and a
* 50 ns step it reads 1.5 % (tt) and 21 % (ss) below the reference at 1e-5
* and 2 ns.
.param reltol = 1e-5
.param tmax   = 4n
.options reltol={reltol}
.tran 2n {tend} 0 {tmax}

.meas tran idd_pd     avg i(vdd)  from={tend - 10*tper} to={tend}
.meas tran vout_pd    avg v(vout) from={tend - 10*tper} to={tend}
.meas tran idd_pd_ua  param='-1e6*idd_pd'
.meas tran vout_pd_mv param='1000*vout_pd'
.end
