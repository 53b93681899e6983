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
.csparam vdd     = {vdd}

vtm  tms  0 pwl(0 {vdd} {ttm - tper/2} {vdd} {ttm - tper/2 + 2n} 0)
vclk clks 0 pulse(0 {vdd} {ttm} 2n 2n {tper/2 - 2n} {tper})
vsig vsig 0 {vin}

.save v(vout) v(xdut.phi1) v(xdut.phi2) v(xdut.vbp)

* ----------------------------------------------------------------------------
* Tolerance and maximum step
* ----------------------------------------------------------------------------
* A maximum step of tper/50, because VBP is still moving fast 1 us after EN
* rises and a line through points 50 ns apart reads vbp_1us_mv 0.027 mV
* below the reference at reltol 1e-5 and 2 ns (0.011 mV at 20 ns).
.param reltol = 1e-4
.param tmax   = {tper/50}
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

* VBP at the phase release and 1 us after EN
* EN crosses VDD/2 halfway up its 2 ns edge. The phases are released when
* the first of them falls through VDD/2 after EN rises. Here EN rises just
* after a CLK rise, so the release waits most of a period after the wake RC
* runs out; 1 us after EN comes before the RC's earliest run-out.
let ten_mid = t_en_on + 1n
let t_1us   = ten_mid + 1u
let vhalf   = vdd/2
meas tran rel1 when v(xdut.phi1)=$&vhalf fall=1 td=$&t_en_on
meas tran rel2 when v(xdut.phi2)=$&vhalf fall=1 td=$&t_en_on
let trel = rel1 + (rel2 - rel1)*(rel2 lt rel1)
meas tran vbp_final avg v(xdut.vbp) from=$&tfrom to=$&tfinal
meas tran vbp_rel find v(xdut.vbp) at=$&trel
meas tran vbp_1us find v(xdut.vbp) at=$&t_1us
let release_us     = 1e6*(trel - ten_mid)
let vbp_release_mv = 1e3*(vbp_rel - vbp_final)
let vbp_1us_mv     = 1e3*(vbp_1us - vbp_final)
echo "release_us = $&release_us"
echo "vbp_release_mv = $&vbp_release_mv"
echo "vbp_1us_mv = $&vbp_1us_mv"
.endc
.end
