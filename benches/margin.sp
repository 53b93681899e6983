kemscfilter buffer headroom
* ============================================================================
* margin.sp  Vds - Vdsat of every buffer and bias transistor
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
* Follower on node X with the output load
* ----------------------------------------------------------------------------
vin    source 0    {vin}
rin    source inp  1k
cx     inp    0    6p

xbuffer inp out out vbp vdd vdd vss kemscfilter_buffer
xbias   ibias vdd vbp vdd vss kemscfilter_bias
cload   out   0   10p

.control
op

* PMOS figures are negative in BSIM4, so both terms are magnitudes
let margin_min = 10
foreach device mt1 mt2 mo1 mo2 mo3 mo4 mo5 mo6 mo7 mo8 m1_0 m1_1 m2_0 m2_1
  let margin = abs(@m.xbuffer.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuffer.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_$device = $&margin"
  if margin < margin_min
    let margin_min = margin
  end
end
foreach device m3_0 m3_1 m4_0 m4_1 m6
  let margin = @m.xbuffer.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuffer.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "margin_$device = $&margin"
  if margin < margin_min
    let margin_min = margin
  end
end
let margin = abs(@m.xbias.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_mb = $&margin"
if margin < margin_min
  let margin_min = margin
end
echo "margin_min = $&margin_min"

* M6 against the load: STAGE1 less MIRROR, and the follower offset
let stage1_shift_mv = 1e3*(v(xbuffer.stage1) - v(xbuffer.mirror))
let offset_mv = 1e3*(v(out) - v(inp))
echo "stage1_shift_mv = $&stage1_shift_mv"
echo "offset_mv = $&offset_mv"
.endc

.end
