* ============================================================================
* fixture.spice  sources and loads of the whole-filter benches
* ============================================================================
* Each bench drives the nodes vsig, clks and tms with sources of its own.
.include "../spice/kemscfilter.spice"

vdd   vdd   0 {vdd}
.include "bias_sink.spice"
rin   vsig  vin 1k
rclk  clks  clk 100
rtm   tms   tm  100
xdut  vin vout clk tm ibias vdd 0 kemscfilter
cload vout  0 10p
