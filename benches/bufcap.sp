kemscfilter buffer input capacitance on node X
* ============================================================================
* bufcap.sp  charge per volt drawn at INP by the closed follower
* ============================================================================
.param vin   = 0.4
.param fclk  = 1e6
.param dv    = 10m
.param tstep = 2u
.param tread = {tstep + 0.5/fclk}

.include "../build/netlist/kemscfilter_buffer.spice"
.include "../build/netlist/kemscfilter_bias.spice"

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
.include "bias_sink.spice"

* ----------------------------------------------------------------------------
* Closed follower into 10 pF, small step at INP
* ----------------------------------------------------------------------------
* The step source drives INP directly, so its current is the buffer's own
* input charge and nothing else.
vstep  inp    0    pwl(0 {vin} {tstep} {vin} {tstep + 2n} {vin + dv})
xbuffer inp out out vbp vdd vdd vss kemscfilter_buffer
xbias   ibias vdd vbp vdd vss kemscfilter_bias
cload   out   0   10p

.save i(vstep) v(out)
.tran 1n {tread}

.meas tran charge  integ i(vstep) from={tstep - 10n} to={tread}
.meas tran settled find v(out) at={tread}
.meas tran start   find v(out) at={tstep - 10n}
.meas tran cin_ff     param='-1e15*charge/dv'
.meas tran follow_pct param='100*(settled - start)/dv'
.end
