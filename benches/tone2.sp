* kemscfilter2 stop band, a 0.45 fs tone against the DC gain
.include "fixture2.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Test mode starts every node at 0.3 V, and 150 clocked cycles settle the
* offset. Then VIN steps to 0.4 V and a 0.15 V tone starts around it. The
* slow pole's time constant is 42 cycles, so the DFT window of 20 cycles
* opens 400 cycles later, and the mean of its samples gives the second DC
* level. The post script finds every segment from VIN.
.param fclk  = 1e6
.param tper  = {1/fclk}
.param ttm   = 5u
.param ttone = {ttm + 150*tper + 10n}
.param tend  = {ttone + 423*tper}

vtm   tms  0 pwl(0 {vdd} {ttm - tper/2} {vdd} {ttm - tper/2 + 2n} 0)
vclk  clks 0 pulse(0 {vdd} {ttm} 2n 2n {tper/2 - 2n} {tper})
vdc   vlev 0 pwl(0 0.3 {ttone} 0.3 {ttone + 2n} 0.4)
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
wrdata tone2.dat vin vout phi1 phi2
.endc
.end
