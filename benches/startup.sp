kemscfilter start-up after a supply ramp
* ============================================================================
* startup.sp  phases and VOUT after VDD ramps up
* ============================================================================
.include "../spice/kemscfilter.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* case 1: EN tied to VDD
* case 2: EN tied to VDD, TM high until t_event
* case 3: EN low until t_event
.param case    = 1
.param fclk    = 1e6
.param vin     = 0.4
.param tper    = {1/fclk}
.param tramp   = 10u
.param t_event = {tramp + 20u}
.param tend    = {t_event + 16u}
.param en_low  = {case == 3 ? 1 : 0}
.param tm_high = {case == 2 ? 1 : 0}

* ----------------------------------------------------------------------------
* Supply, inputs and load
* ----------------------------------------------------------------------------
* CLK, EN and TM follow VDD as it ramps, so no input is driven above the
* supply through its junctions.
vdd    vdd    0  pwl(0 0 {tramp} {vdd})
.include "bias_sink.spice"

vsig   vsig   0  {vin}
rin    vsig   vin 1k

vclku  clku   0  pulse(0 1 {tper/2} 2n 2n {tper/2 - 2n} {tper})
venu   enu    0  pwl(0 {1 - en_low} {t_event} {1 - en_low} {t_event + 2n} 1)
vtmu   tmu    0  pwl(0 {tm_high} {t_event} {tm_high} {t_event + 2n} 0)
bclk   clks   0  v = v(vdd) * v(clku)
ben    ens    0  v = v(vdd) * v(enu)
btm    tms    0  v = v(vdd) * v(tmu)
rclk   clks   clk 100
ren    ens    en  100
rtm    tms    tm  100

xdut   vin vout clk tm en ibias vdd 0 kemscfilter
cload  vout   0  10p

.save v(vdd) v(en) v(tm) v(xdut.phi1) v(xdut.phi2) v(vout) v(vsig)

* ----------------------------------------------------------------------------
* Tolerance and maximum step
* ----------------------------------------------------------------------------
* A 1 ns step limit resolves a runt phase pulse of 2 ns and reads the gap
* within about 0.1 ns, at a fifth of the cost of the EN edge bench's 0.1 ns.
.options reltol=1e-4
.tran 1n {tend} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(en) v(tm) v(xdut.phi1) v(xdut.phi2) v(vout) v(vsig)
.endc
.end
