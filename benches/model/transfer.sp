kemscfilter model, buffer DC transfer
* ============================================================================
* transfer.sp  closed follower output against input, 0.2 to 0.6 V
* ============================================================================
vdd    vdd    0  {vdd}
vss    vss    0  0
ibias  ibias  0  5u
rbias  ibias  0  20meg

vinp   inp    0  0.4
xbuffer inp out out vbp vdd vdd vss kemscfilter_buffer
xbias   ibias vdd vbp vdd vss kemscfilter_bias
cload   out   0   10p

.control
dc vinp 0.2 0.6 5m
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(inp) v(out)
.endc
.end
