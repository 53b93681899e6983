kemscfilter buffer loop gain
* ============================================================================
* loop.sp  buffer loop gain by Tian's probe
* ============================================================================
.param vin = 0.4

.include "../build/netlist/kemscfilter_buffer.spice"
.include "../build/netlist/kemscfilter_bias.spice"

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
.include "bias_sink.spice"

* ----------------------------------------------------------------------------
* Buffer with node X and the output load
* ----------------------------------------------------------------------------
vin    source 0    {vin}
rin    source inp  1k
cx     inp    0    6p

xbuffer inp inn out vbp vdd vdd vss kemscfilter_buffer
xbias   ibias vdd vbp vdd vss kemscfilter_bias
cload   out   0   10p

* ----------------------------------------------------------------------------
* Probe at the break between OUT and INN
* ----------------------------------------------------------------------------
* The 0 V source keeps the operating point of the closed follower. The
* current source injects into the INN side, as the formula below assumes.
vprobe inn out dc 0 ac 1
iprobe 0   inn dc 0 ac 0

.control
* voltage injection
ac dec 40 1 1g

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g

* Tian et al., Striving for small-signal stability, IEEE Circuits and
* Devices Magazine, 2001
let vv = ac1.v(inn)
let iv = ac1.i(vprobe)
let vi = ac2.v(inn)
let ii = ac2.i(vprobe)
let gain = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let gain_db = db(gain)
let margin = 180 + 180/pi*cph(gain)

meas ac gbw_hz     when gain_db = 0 fall = 1
meas ac pm_deg     find margin at = gbw_hz
meas ac dc_gain_db find gain_db at = 10
.endc

.end
