kemscfilter bias pass switch candidates
* ============================================================================
* pass_switch.sp  on drop at 5 uA and off current of IBIAS pass switches
* ============================================================================
* Each candidate has a diode of its own, sized as MB. The drop is read with
* the switch on (gate at VSS) and the bench's 5 uA flowing, the off current
* with source and gate at VDD and the drain at VSS, as in power-down. A
* switch that cannot carry 5 uA shows a drop of volts, set by the 20 Mohm.

.include "../build/netlist/kemscfilter_bias.spice"

vdd    vdd    0  {vdd}
vss    vss    0  0

* ----------------------------------------------------------------------------
* Bias cell, enabled, with the bench's sink
* ----------------------------------------------------------------------------
* Its switch MS is lvt at L 1 with its well on DIODE.
.include "bias_sink.spice"
xbias  ibias vdd vbp vdd vss kemscfilter_bias

* ----------------------------------------------------------------------------
* Candidates, switch on
* ----------------------------------------------------------------------------
* lvt with its well on VDD at L 0.35 and L 1, and svt with its well on
* DIODE at L 0.5. Every one W 20 um.
xd1    d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xs1    p1 vss d1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
is1    p1 0 5u
rs1    p1 0 20meg
xd2    d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xs2    p2 vss d2 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
is2    p2 0 5u
rs2    p2 0 20meg
xd4    d4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xs4    p4 vss d4 d4  sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
is4    p4 0 5u
rs4    p4 0 20meg

* ----------------------------------------------------------------------------
* The same switches off
* ----------------------------------------------------------------------------
vo1    vdd o1 0
xo1    vss o1 o1 o1 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
vo2    vdd o2 0
xo2    vss o2 o2 o2 sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
vo4    vdd o4 0
xo4    vss o4 o4 o4 sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* A transient, because a failed operating point would pass silently to one
.tran 10n 2u

.meas tran drop_lvt_short_mv  find par('1e3*(v(d1) - v(p1))') at=1.9u
.meas tran drop_lvt_long_mv   find par('1e3*(v(d2) - v(p2))') at=1.9u
.meas tran drop_cell_mv       find par('1e3*(v(xbias.diode) - v(ibias))') at=1.9u
.meas tran drop_svt_well_mv   find par('1e3*(v(d4) - v(p4))') at=1.9u
.meas tran off_lvt_short_na   avg par('1e9*i(vo1)') from=1u to=2u
.meas tran off_lvt_long_na    avg par('1e9*i(vo2)') from=1u to=2u
.meas tran off_svt_na         avg par('1e9*i(vo4)') from=1u to=2u
.end
