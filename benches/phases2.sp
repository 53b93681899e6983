kemscfilter2 phase timing testbench
* ============================================================================
* phases2.sp  non-overlap of the phases on the whole kemscfilter2
* ============================================================================
.include "fixture2.spice"

.param fclk   = 1e6
.param period = '1/fclk'
.param ttm    = 3u
.param tstart = 4u

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* test mode until ttm, then clocked
vtm  tms  0 pwl(0 {vdd} {ttm} {vdd} {ttm + 2n} 0)
vclk clks 0 pulse(0 {vdd} {ttm + period/2} 2n 2n {period/2 - 2n} {period})
vsig vsig 0 0.4

.tran 0.1n {tstart + 3*period}
.save v(xdut.phi1) v(xdut.phi2)

* ----------------------------------------------------------------------------
* Non-overlap, one fall to the other phase's rise, two cycles
* ----------------------------------------------------------------------------
.meas tran gap12_1 trig v(xdut.phi1) val='vdd/2' fall=1 td=tstart targ v(xdut.phi2) val='vdd/2' rise=1 td=tstart
.meas tran gap21_1 trig v(xdut.phi2) val='vdd/2' fall=1 td=tstart targ v(xdut.phi1) val='vdd/2' rise=1 td=tstart
.meas tran gap12_2 trig v(xdut.phi1) val='vdd/2' fall=2 td=tstart targ v(xdut.phi2) val='vdd/2' rise=2 td=tstart
.meas tran gap21_2 trig v(xdut.phi2) val='vdd/2' fall=2 td=tstart targ v(xdut.phi1) val='vdd/2' rise=2 td=tstart
.meas tran gap_ns  param='1e9*min(min(gap12_1, gap21_1), min(gap12_2, gap21_2))'
.meas tran dead_ns param='1e9*max(max(gap12_1, gap21_1), max(gap12_2, gap21_2))'

.end
