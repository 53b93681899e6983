kemscfilter core step response with ideal phases
* ============================================================================
* core.sp  pole of node X, the core alone
* ============================================================================
.include "../build/netlist/kemscfilter_core.spice"
.include "../build/netlist/kemscfilter_buffer.spice"
.include "../build/netlist/kemscfilter_bias.spice"

.param fclk  = 1e6
.param tper  = {1/fclk}
.param ttm   = 5u
.param width = {tper/2 - 10n}
.param lag   = 0.2n
.param tstep = {ttm + 40*tper + 10n}
.param tend  = {ttm + 141*tper}

* ----------------------------------------------------------------------------
* Buffer and bias on X
* ----------------------------------------------------------------------------
* X is loaded by the closed follower into 10 pF, so it draws the input
* charge of the bench's own corner. A fixed capacitor would carry one
* corner's figure to the others, and a deck is given its supply and
* temperature but not its process. The buffer and bias are not cells of
* this configuration and run from their schematics, whose input charge is
* about 4 fF below the extracted buffer's (runs/cx_attempts.txt).
vdd     vdd   0   {vdd}
.include "bias_sink.spice"
xbuffer x     out out vbp vdd vdd 0 kemscfilter_buffer
xbias   ibias vdd vbp vdd 0 kemscfilter_bias
cload   out   0   10p

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* Both phases are held closed until ttm to preset C2, as test mode does.
* Each complement lags its phase at both edges. The gap is 8 ns at mid-swing.
vphi1   phi1s   hold1   pulse(0 {vdd} {ttm} 2n 2n {width} {tper})
vhold1  hold1   0       pwl(0 {vdd} {ttm} {vdd} {ttm + 2n} 0)
vphi2   phi2s   hold2   pulse(0 {vdd} {ttm + tper/2} 2n 2n {width} {tper})
vhold2  hold2   0       pwl(0 {vdd} {ttm} {vdd} {ttm + 2n} 0)
vphi1b  phi1bs  hold1b  pulse({vdd} 0 {ttm + lag} 2n 2n {width} {tper})
vhold1b hold1b  0       pwl(0 {-vdd} {ttm + lag} {-vdd} {ttm + lag + 2n} 0)
vphi2b  phi2bs  hold2b  pulse({vdd} 0 {ttm + tper/2 + lag} 2n 2n {width} {tper})
vhold2b hold2b  0       pwl(0 {-vdd} {ttm + lag} {-vdd} {ttm + lag + 2n} 0)
rphi1   phi1s   phi1    100
rphi2   phi2s   phi2    100
rphi1b  phi1bs  phi1b   100
rphi2b  phi2bs  phi2b   100

* ----------------------------------------------------------------------------
* Core, input and load
* ----------------------------------------------------------------------------
vsig  vsig 0   pwl(0 0.3 {tstep} 0.3 {tstep + 2n} 0.5)
rin   vsig vin 1k
xdut  vin x phi1 phi1b phi2 phi2b 0 kemscfilter_core

.save v(vsig) v(x) v(phi1) v(phi2)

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
let vout = v(x)
set wr_singlescale
set wr_vecnames
wrdata core.dat vin vout phi1 phi2
.endc
.end
