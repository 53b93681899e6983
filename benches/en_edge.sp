kemscfilter_clkgen EN edge testbench
* ============================================================================
* en_edge.sp  phases around EN falling and rising
* ============================================================================
.include "../build/netlist/kemscfilter_clkgen.spice"

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* CLK rises at every whole period. EN falls edge periods after the fourth
* CLK rise and rises again four periods later, so one value of edge places
* both EN edges at the same point of the clock period. The release comes a
* wake delay after EN rises, and four whole cycles follow it.
.param fclk   = 1e6
.param period = {1/fclk}
.param edge   = 0
.param tm     = 0
.param tfall  = {(4+edge)*period}
.param trise  = {(8+edge)*period}
.param tstop  = {trise+8*period}

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vdd     vdd     0      {vdd}
vss     vss     0      0

vtm     tm_src  0      {tm*vdd}
rtm     tm_src  tm     100

ven     en_src  0      pwl(0 {vdd} {tfall} {vdd} {tfall+2n} 0 {trise} 0 {trise+2n} {vdd})
ren     en_src  en     100

vclk    clk_src 0      pulse(0 {vdd} {period} 2n 2n {period/2-2n} {period})
rclk    clk_src clk    100

xdut clk tm en phi1 phi1b phi2 phi2b vdd vss kemscfilter_clkgen

* ----------------------------------------------------------------------------
* Load: switch row of the core and the top's phase routes
* ----------------------------------------------------------------------------
vrow    row     0      0.4

xs1_0   row  phi1   row  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_1   row  phi1   row  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1     row  phi1b  row  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1v    row  phi1b  row  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_0   row  phi2   row  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_1   row  phi2   row  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2c    row  phi2b  row  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2x    row  phi2b  row  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_phi1   phi1    vss    20f
cw_phi1b  phi1b   vss    20f
cw_phi2   phi2    vss    20f
cw_phi2b  phi2b   vss    20f

.save v(en) v(phi1) v(phi2)
.tran 0.1n {tstop} 0 0.1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata en_edge.dat v(en) v(phi1) v(phi2)
.endc
.end
