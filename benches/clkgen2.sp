kemscfilter_clkgen testbench, kemscfilter2 load
* ============================================================================
* clkgen2.sp  clock generator with the two switch rows of kemscfilter2
* ============================================================================
.include "../build/netlist/kemscfilter_clkgen.spice"

.param fclk   = 1e6
.param period = '1/fclk'
.param tstart = 4u

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vdd     vdd     0      {vdd}
vss     vss     0      0

* test mode until 3.5 us, released with the clock high
vtm     tm_src  0      pulse(0 {vdd} 0 2n 2n 3.5u 1)
rtm     tm_src  tm     100

* clock low to 2 us, high to tstart, then clocked with phi2 first
vclk_a  clk_a   0      pulse(0 {vdd} 2u 2n 2n 2u 1)
vclk_b  clk_src clk_a  pulse(0 {vdd} {tstart+period/2} 2n 2n {period/2-2n} {period})
rclk    clk_src clk    100

* enabled throughout
ren     vdd     en     100

xdut clk tm en phi1 phi1b phi2 phi2b vdd vss kemscfilter_clkgen

* ----------------------------------------------------------------------------
* Load: switch rows of cores A and B and the top's phase routes
* ----------------------------------------------------------------------------
* The channels sit on nodes held near mid-input, as CTOP, XA and XB are.
vrowa   rowa    0      0.4
vrowb   rowb    0      0.4

xs1_0a  rowa  phi1   rowa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_1a  rowa  phi1   rowa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1a    rowa  phi1b  rowa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1va   rowa  phi1b  rowa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_0a  rowa  phi2   rowa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_1a  rowa  phi2   rowa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2ca   rowa  phi2b  rowa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2xa   rowa  phi2b  rowa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs1_0b  rowb  phi1   rowb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_1b  rowb  phi1   rowb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1b    rowb  phi1b  rowb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1vb   rowb  phi1b  rowb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_0b  rowb  phi2   rowb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_1b  rowb  phi2   rowb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2cb   rowb  phi2b  rowb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2xb   rowb  phi2b  rowb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* routes to both rows, estimated in kemscfilter2's top
.param croute = 40f
cw_phi1   phi1    vss    {croute}
cw_phi1b  phi1b   vss    {croute}
cw_phi2   phi2    vss    {croute}
cw_phi2b  phi2b   vss    {croute}

.tran 0.1n {tstart+4*period}
.save v(phi1) v(phi1b) v(phi2) v(phi2b) i(vdd)

* ----------------------------------------------------------------------------
* Test mode at either clock level
* ----------------------------------------------------------------------------
.meas tran tm_low_ok  find par('(min(v(phi1), v(phi2)) > 0.9*vdd) * (max(v(phi1b), v(phi2b)) < 0.1*vdd)') at=1.9u
.meas tran tm_high_ok find par('(min(v(phi1), v(phi2)) > 0.9*vdd) * (max(v(phi1b), v(phi2b)) < 0.1*vdd)') at=3.4u

* ----------------------------------------------------------------------------
* Non-overlap, one fall to the other phase's rise, four cycles
* ----------------------------------------------------------------------------
.meas tran gap12_1 trig v(phi1) val='vdd/2' fall=1 td=tstart targ v(phi2) val='vdd/2' rise=1 td=tstart
.meas tran gap21_1 trig v(phi2) val='vdd/2' fall=1 td=tstart targ v(phi1) val='vdd/2' rise=1 td=tstart
.meas tran gap12_2 trig v(phi1) val='vdd/2' fall=2 td=tstart targ v(phi2) val='vdd/2' rise=2 td=tstart
.meas tran gap21_2 trig v(phi2) val='vdd/2' fall=2 td=tstart targ v(phi1) val='vdd/2' rise=2 td=tstart
.meas tran gap12_3 trig v(phi1) val='vdd/2' fall=3 td=tstart targ v(phi2) val='vdd/2' rise=3 td=tstart
.meas tran gap21_3 trig v(phi2) val='vdd/2' fall=3 td=tstart targ v(phi1) val='vdd/2' rise=3 td=tstart
.meas tran gap12_4 trig v(phi1) val='vdd/2' fall=4 td=tstart targ v(phi2) val='vdd/2' rise=4 td=tstart
.meas tran gap21_4 trig v(phi2) val='vdd/2' fall=4 td=tstart targ v(phi1) val='vdd/2' rise=4 td=tstart
.meas tran gap_ns  param='1e9*min(min(min(gap12_1, gap21_1), min(gap12_2, gap21_2)), min(min(gap12_3, gap21_3), min(gap12_4, gap21_4)))'
.meas tran dead_ns param='1e9*max(max(max(gap12_1, gap21_1), max(gap12_2, gap21_2)), max(max(gap12_3, gap21_3), max(gap12_4, gap21_4)))'

* ----------------------------------------------------------------------------
* Complement lag behind its phase, both edges
* ----------------------------------------------------------------------------
.meas tran lag1r_1 trig v(phi1) val='vdd/2' rise=1 td=tstart targ v(phi1b) val='vdd/2' fall=1 td=tstart
.meas tran lag1f_1 trig v(phi1) val='vdd/2' fall=1 td=tstart targ v(phi1b) val='vdd/2' rise=1 td=tstart
.meas tran lag2r_1 trig v(phi2) val='vdd/2' rise=1 td=tstart targ v(phi2b) val='vdd/2' fall=1 td=tstart
.meas tran lag2f_1 trig v(phi2) val='vdd/2' fall=1 td=tstart targ v(phi2b) val='vdd/2' rise=1 td=tstart
.meas tran lag_ns  param='1e9*min(min(lag1r_1, lag1f_1), min(lag2r_1, lag2f_1))'

* ----------------------------------------------------------------------------
* Supply current over three whole periods
* ----------------------------------------------------------------------------
.meas tran idd_ua avg par('-1e6*i(vdd)') from={tstart+period} to={tstart+4*period}

.end
