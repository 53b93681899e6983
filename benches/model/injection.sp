kemscfilter model, core injection against VIN
* ============================================================================
* injection.sp  clocked core with ideal phases at five input levels
* ============================================================================
* The phases are bench sources, so the core's own injection is measured
* apart from the clock generator. X carries the buffer input and the top's
* wire estimate as cload, set by the script.
.param tper  = {1/fclk}
.param ttm   = 5u
.param width = {tper/2 - 10n}
.param lag   = 0.2n
.param tend  = {ttm + 61*tper}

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
* Cores at 0.2 to 0.6 V
* ----------------------------------------------------------------------------
vsig1 vsig1 0 0.2
vsig2 vsig2 0 0.3
vsig3 vsig3 0 0.4
vsig4 vsig4 0 0.5
vsig5 vsig5 0 0.6
rin1  vsig1 vin1 1k
rin2  vsig2 vin2 1k
rin3  vsig3 vin3 1k
rin4  vsig4 vin4 1k
rin5  vsig5 vin5 1k
xcore1 vin1 x1 phi1 phi1b phi2 phi2b 0 kemscfilter_core
xcore2 vin2 x2 phi1 phi1b phi2 phi2b 0 kemscfilter_core
xcore3 vin3 x3 phi1 phi1b phi2 phi2b 0 kemscfilter_core
xcore4 vin4 x4 phi1 phi1b phi2 phi2b 0 kemscfilter_core
xcore5 vin5 x5 phi1 phi1b phi2 phi2b 0 kemscfilter_core
cload1 x1 0 {cload}
cload2 x2 0 {cload}
cload3 x3 0 {cload}
cload4 x4 0 {cload}
cload5 x5 0 {cload}

.save v(phi1) v(x1) v(x2) v(x3) v(x4) v(x5)

* ----------------------------------------------------------------------------
* Tolerance and maximum step
* ----------------------------------------------------------------------------
* The reference settings, because the model's THD rests on the curvature of
* the injected charge against VIN and moves 8 dB between reltol 1e-4 and
* 1e-5. It moves 2.8 dB more at 1e-6, far below the stretch limit. The deck
* costs about 9 s of CPU at these settings.
.param reltol = 1e-5
.param tmax   = 2n
.options reltol={reltol}
.tran 2n {tend} 0 {tmax}

.control
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata injection.dat phi1 x1 x2 x3 x4 x5
.endc
.end
