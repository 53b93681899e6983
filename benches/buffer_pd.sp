kemscfilter buffer and bias in power-down
* ============================================================================
* buffer_pd.sp  power-down current of the buffer and bias, and wake
* ============================================================================
.param vin   = 0.4
.param tdown = 2u
.param tread = 30u
.param tup   = 40u
.param tend  = 60u

.include "../build/netlist/kemscfilter_buffer.spice"
.include "../build/netlist/kemscfilter_bias.spice"

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* Each cell has its own VDD source, so its current is read alone.
vddbuf  vddbuf  0  {vdd}
vddbias vddbias 0  {vdd}
vss     vss     0  0
.include "bias_sink.spice"

* ----------------------------------------------------------------------------
* EN low from tdown to tup
* ----------------------------------------------------------------------------
ven    ens    0    pwl(0 {vdd} {tdown} {vdd} {tdown + 2n} 0 {tup} 0 {tup + 2n} {vdd})
ren    ens    en   100

* ----------------------------------------------------------------------------
* Follower on node X with the output load
* ----------------------------------------------------------------------------
vin    source 0    {vin}
rin    source inp  1k
cx     inp    0    6p

xbuffer inp out out vbp en vddbuf vss kemscfilter_buffer
xbias   ibias en vbp vddbias vss kemscfilter_bias
cload   out   0   10p

* times read back in the control block
vtdown  tdown_node 0  {tdown}
vtread  tread_node 0  {tread}
vtup    tup_node   0  {tup}
vtend   tend_node  0  {tend}

.save v(out) v(ibias) v(xbias.diode) i(vddbuf) i(vddbias)
+ v(tdown_node) v(tread_node) v(tup_node) v(tend_node)
+ @m.xbuffer.xmt1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuffer.xmt2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbuffer.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuffer.xmo2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbuffer.xmo3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuffer.xmo4.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbuffer.xmo5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuffer.xmo6.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbuffer.xmo7.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuffer.xmo8.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbias.xms.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbuffer.xmt1.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xbuffer.xmt2.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xbuffer.xmo1.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xbuffer.xmo2.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xbuffer.xmo3.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xbuffer.xmo4.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xbuffer.xmo5.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xbuffer.xmo6.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xbuffer.xmo7.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xbuffer.xmo8.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xbuffer.xm1_0.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xbuffer.xm1_1.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xbuffer.xm2_0.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xbuffer.xm2_1.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xbuffer.xm1_0.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xbuffer.xm1_1.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ @m.xbuffer.xm2_0.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xbuffer.xm2_1.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ @m.xbias.xms.msky130_fd_pr__pfet_01v8_lvt[ibd]

.tran 5n {tend}

.control
run
let tdown = v(tdown_node)[0]
let tread = v(tread_node)[0]
let tup = v(tup_node)[0]
let tend = v(tend_node)[0]

* Current sources, pass switch and the junctions of every pfet drain or
* source that sits below its well. The pfets not listed have both ends on
* their well in power-down.
let sources = 0
foreach device mt1 mt2 mo1 mo2 mo3 mo4 mo5 mo6 mo7 mo8
  let sources = sources + abs(@m.xbuffer.x{$device}.msky130_fd_pr__pfet_01v8_lvt[id])
end
let pass = abs(@m.xbias.xms.msky130_fd_pr__pfet_01v8_lvt[id])
let junctions = abs(@m.xbias.xms.msky130_fd_pr__pfet_01v8_lvt[ibd])
foreach device mt1 mt2 mo1 mo2 mo3 mo4 mo5 mo6 mo7 mo8 m1_0 m1_1 m2_0 m2_1
  let junctions = junctions + abs(@m.xbuffer.x{$device}.msky130_fd_pr__pfet_01v8_lvt[ibd])
end
foreach device m1_0 m1_1 m2_0 m2_1
  let junctions = junctions + abs(@m.xbuffer.x{$device}.msky130_fd_pr__pfet_01v8_lvt[ibs])
end
let pass_drop = v(xbias.diode) - v(ibias)

* averages over the last 10 us of power-down
meas tran idd_buffer avg i(vddbuf) from=$&tread to=$&tup
meas tran idd_bias avg i(vddbias) from=$&tread to=$&tup
meas tran sources_avg avg sources from=$&tread to=$&tup
meas tran pass_avg avg pass from=$&tread to=$&tup
meas tran junctions_avg avg junctions from=$&tread to=$&tup
meas tran vout_avg avg v(out) from=$&tread to=$&tup
meas tran vout_max max v(out) from=$&tread to=$&tup
meas tran vibias_pd avg v(ibias) from=$&tread to=$&tup
meas tran drop_on find pass_drop at=$&tdown

let idd_buffer_ua = -1e6*idd_buffer
let idd_bias_ua = -1e6*idd_bias
let idd_pd_ua = idd_buffer_ua + idd_bias_ua
let sources_ua = 1e6*sources_avg
let pass_ua = 1e6*pass_avg
let junctions_na = 1e9*junctions_avg
let vout_pd_mv = 1e3*vout_avg
let vout_pd_max_mv = 1e3*vout_max
let ibias_pd_mv = 1e3*vibias_pd
let pass_drop_mv = 1e3*drop_on
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_buffer_ua = $&idd_buffer_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "sources_ua = $&sources_ua"
echo "pass_ua = $&pass_ua"
echo "junctions_na = $&junctions_na"
echo "vout_pd_mv = $&vout_pd_mv"
echo "vout_pd_max_mv = $&vout_pd_max_mv"
echo "ibias_pd_mv = $&ibias_pd_mv"
echo "pass_drop_mv = $&pass_drop_mv"

* Wake: the last time that OUT is more than 1 mV from its value at the end
let tlast = tend - 10n
meas tran vout_final find v(out) at=$&tlast
let outside = abs(v(out) - vout_final) gt 1m
let late = time * outside
let wake_us = 1e6*(vecmax(late) - tup)
echo "wake_us = $&wake_us"
.endc

.end
