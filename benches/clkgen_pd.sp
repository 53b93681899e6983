kemscfilter_clkgen power-down testbench
* ============================================================================
* clkgen_pd.sp  clock generator power-down current and wake delay
* ============================================================================
.include "../build/netlist/kemscfilter_clkgen.spice"

.param fclk    = 1e6
.param period  = '1/fclk'
.param ten_off = 3u
.param ten_on  = '20u'
.param tstop   = 'ten_on + 6u'

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vdd     vdd     0      {vdd}
vss     vss     0      0

vtm     tm_src  0      0
rtm     tm_src  tm     100

* enabled, powered down at ten_off, enabled again at ten_on
ven     en_src  0      pwl(0 {vdd} {ten_off} {vdd} {ten_off+2n} 0 {ten_on} 0 {ten_on+2n} {vdd})
ren     en_src  en     100

* the clock keeps running through power-down
vclk    clk_src 0      pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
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

.tran 0.1n {tstop}
.save v(phi1) v(phi1b) v(phi2) v(phi2b) v(en) v(xdut.waiting) i(vdd)

* ----------------------------------------------------------------------------
* Both phases closed soon after EN falls, and through power-down
* ----------------------------------------------------------------------------
.meas tran hold_ok find par('(min(v(phi1), v(phi2)) > 0.9*vdd) * (max(v(phi1b), v(phi2b)) < 0.1*vdd)') at={ten_off+20n}
.meas tran pd_ok   find par('(min(v(phi1), v(phi2)) > 0.9*vdd) * (max(v(phi1b), v(phi2b)) < 0.1*vdd)') at={ten_on-10n}

* ----------------------------------------------------------------------------
* Supply current in power-down, ten whole clock periods
* ----------------------------------------------------------------------------
.meas tran idd_pd_ua avg par('-1e6*i(vdd)') from={ten_off+5*period} to={ten_off+15*period}

* ----------------------------------------------------------------------------
* Wake delay: EN rising to each phase opening
* ----------------------------------------------------------------------------
* The phases open on the first CLK rise after the RC runs out (WAITING
* falling), so the wake delay lies between rc_us and rc_us plus a period.
.meas tran wake1 trig v(en) val='vdd/2' rise=1 targ v(phi1) val='vdd/2' fall=1 td=ten_on
.meas tran wake2 trig v(en) val='vdd/2' rise=1 targ v(phi2) val='vdd/2' fall=1 td=ten_on
.meas tran rc    trig v(en) val='vdd/2' rise=1 targ v(xdut.waiting) val='vdd/2' fall=1 td=ten_on
.meas tran wake_us param='1e6*min(wake1, wake2)'
.meas tran skew_ns param='1e9*abs(wake1 - wake2)'
.meas tran rc_us   param='1e6*rc'

.end
