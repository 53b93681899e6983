kemscfilter model, buffer output noise
* ============================================================================
* noise.sp  closed follower noise density at OUT, input held
* ============================================================================
* KLU gives wrong .noise results, so the Sparse solver is forced here and the
* log is checked for it. The sweep runs one step past fs/2 and the script
* integrates to fs/2 exactly. The summary count of 1 makes ngspice keep the
* density of every device.
.options sparse
.param vin = 0.4

vdd    vdd    0  {vdd}
vss    vss    0  0
ibias  ibias  0  5u
rbias  ibias  0  20meg

vinp   inp    0  dc {vin} ac 1
xbuffer inp out out vbp vdd vdd vss kemscfilter_buffer
xbias   ibias vdd vbp vdd vss kemscfilter_bias
cload   out   0   10p

.noise v(out) vinp dec 50 10 {0.55*fclk} 1

.control
run
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
