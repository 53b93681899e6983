kemscfilter leakage on CTOP, X and the buffer gate
* ============================================================================
* leak.sp  DC leakage that C1 must carry back every cycle
* ============================================================================
.param vin  = 0.4
.param fclk = 250e3
.param c1   = 0.41p

.include "../build/netlist/kemscfilter_core.spice"
.include "../build/netlist/kemscfilter_buffer.spice"
.include "../build/netlist/kemscfilter_bias.spice"

vdd    vdd    0  {vdd}
vss    vss    0  0
vsig   vsig   0  {vin}

* ----------------------------------------------------------------------------
* Core with every switch open, X held at VIN
* ----------------------------------------------------------------------------
vxopen  xopen  0  {vin}
xopen   vsig xopen 0 vdd 0 vdd vss kemscfilter_core

* ----------------------------------------------------------------------------
* Core in phi2, CTOP joined to X, X held at VIN
* ----------------------------------------------------------------------------
vxshare xshare 0  {vin}
xshare  vsig xshare 0 vdd vdd 0 vss kemscfilter_core

* ----------------------------------------------------------------------------
* Buffer gate, closed follower
* ----------------------------------------------------------------------------
.include "bias_sink.spice"
vinp   inp    0  {vin}
xbuffer inp out out vbp vdd vdd vss kemscfilter_buffer
xbias   ibias vdd vbp vdd vss kemscfilter_bias
cload   out   0  10p

* parameters read back in the control block
vfclk  fclk_node 0  {fclk}
vc1    c1_node   0  {c1}

.control
op
let x_pa    = 1e12*i(vxopen)
let ctop_pa = 1e12*(i(vxshare) - i(vxopen))
let gate_pa = 1e12*i(vinp)
* X leaks over the whole period, CTOP only while joined to X in phi2
let error_mv = 1e3*(1e-12*(x_pa + gate_pa) + 0.5e-12*ctop_pa)/(v(fclk_node)*v(c1_node))
echo "leak_x_pa = $&x_pa"
echo "leak_ctop_pa = $&ctop_pa"
echo "leak_gate_pa = $&gate_pa"
echo "leak_error_mv = $&error_mv"
.endc
.end
