* kemscfilter stop band, a 0.45 fs tone against the DC gain
.include "fixture.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* DC gain from 0.3 and 0.4 V, each settled for 60 to 100 cycles, then a
* 0.15 V tone around 0.4 V. The post script finds every segment from VIN.
.param fclk  = 1e6
.param tper  = {1/fclk}
.param ttm   = 5u
.param tstep = {ttm + 60*tper + 10n}
.param ttone = {ttm + 160*tper + 10n}
.param tend  = {ttm + 262*tper}

vtm   tms  0 pwl(0 {vdd} {ttm - tper/2} {vdd} {ttm - tper/2 + 2n} 0)
vclk  clks 0 pulse(0 {vdd} {ttm} 2n 2n {tper/2 - 2n} {tper})
vdc   vlev 0 pwl(0 0.3 {tstep} 0.3 {tstep + 2n} 0.4)
vtone vsig vlev sin(0 0.15 {0.45*fclk} {ttone})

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
wrdata tone.dat vin vout phi1 phi2
.endc
.end
