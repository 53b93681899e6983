* ============================================================================
* fixture2.spice  sources and loads of the kemscfilter2 benches
* ============================================================================
* The same sources and loads as fixture.spice around the second-order top.
.include "../spice/kemscfilter2.spice"

vdd   vdd   0 {vdd}
.include "bias_sink.spice"
rin   vsig  vin 1k
rclk  clks  clk 100
rtm   tms   tm  100
xdut  vin vout clk tm en ibias vdd 0 kemscfilter2
cload vout  0 10p

* EN falls at t_en_off and rises at t_en_on, both past every run by default
.param t_en_off = 1
.param t_en_on  = 2
ven   ens   0   pwl(0 {vdd} {t_en_off} {vdd} {t_en_off + 2n} 0 {t_en_on} 0 {t_en_on + 2n} {vdd})
ren   ens   en  100
