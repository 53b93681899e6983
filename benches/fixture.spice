* ============================================================================
* fixture.spice  sources and loads of the whole-filter benches
* ============================================================================
* Each bench drives the nodes vsig, clks and tms with sources of its own.
* EN is high unless a bench sets t_en_off (and t_en_on) after this file.
.include "../spice/kemscfilter.spice"

vdd   vdd   0 {vdd}
.include "bias_sink.spice"
rin   vsig  vin 1k
rclk  clks  clk 100
rtm   tms   tm  100
xdut  vin vout clk tm en ibias vdd 0 kemscfilter
cload vout  0 10p

* EN falls at t_en_off and rises at t_en_on, both past every run by default
.param t_en_off = 1
.param t_en_on  = 2
ven   ens   0   pwl(0 {vdd} {t_en_off} {vdd} {t_en_off + 2n} 0 {t_en_on} 0 {t_en_on + 2n} {vdd})
ren   ens   en  100
