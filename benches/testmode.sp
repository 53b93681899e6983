* kemscfilter test-mode offset against clocked offset
.include "fixture.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Test mode with CLK low to 10 us and high to 15 us, then TM falls with CLK
* low and 100 clocked cycles follow, six time constants of the pole, the
* last 10 of them averaged.
.param fclk  = 1e6
.param vin   = 0.4
.param tper  = {1/fclk}
.param thigh = 10u
.param tlow  = 15u
.param trel  = {tlow + tper/4}
.param tclk  = {tlow + tper/2}
.param tend  = {tclk + 100*tper}

vtm   tms  0 pwl(0 {vdd} {trel} {vdd} {trel + 2n} 0)
vhold clks clkp pwl(0 0 {thigh} 0 {thigh + 2n} {vdd} {tlow} {vdd} {tlow + 2n} 0)
vclk  clkp 0 pulse(0 {vdd} {tclk} 2n 2n {tper/2 - 2n} {tper})
vsig  vsig 0 {vin}

.save v(vsig) v(vout)

* ----------------------------------------------------------------------------
* Tolerance and maximum step
* ----------------------------------------------------------------------------
.param reltol = 1e-4
.param tmax   = {tper/20}
.options reltol={reltol}
.tran 2n {tend} 0 {tmax}

.meas tran tm_err   avg par('v(vout) - v(vsig)') from={thigh - 2u} to={thigh}
.meas tran tmh_err  avg par('v(vout) - v(vsig)') from={tlow - 2u} to={tlow}
.meas tran clk_err  avg par('v(vout) - v(vsig)') from={tend - 10*tper} to={tend}
.meas tran tm_offset_mv      param='1000*tm_err'
.meas tran tm_high_offset_mv param='1000*tmh_err'
.meas tran clk_offset_mv     param='1000*clk_err'
.meas tran tm_diff_mv        param='1000*(tm_err - clk_err)'
.end
