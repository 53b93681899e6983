kemscfilter core capacitance on CTOP and X
* ============================================================================
* corecap.sp  charge per volt at X with S2 closed and open
* ============================================================================
.include "../build/netlist/kemscfilter_core.spice"

.param vin   = 0.4
.param dv    = 10m
.param tstep = 100n
.param tend  = 300n

vdd   vdd   0  {vdd}
vsig  vsig  0  {vin}

* ----------------------------------------------------------------------------
* S2 closed, S1 open: X carries C2, C1 and everything on CTOP
* ----------------------------------------------------------------------------
vxa   xa    0  pwl(0 {vin} {tstep} {vin} {tstep + 2n} {vin + dv})
xa    vsig xa 0 vdd vdd 0 0 kemscfilter_core

* ----------------------------------------------------------------------------
* Both open: X carries C2 and its own parasitics
* ----------------------------------------------------------------------------
vxb   xb    0  pwl(0 {vin} {tstep} {vin} {tstep + 2n} {vin + dv})
xb    vsig xb 0 vdd 0 vdd 0 kemscfilter_core

* ----------------------------------------------------------------------------
* Drawn C1 alone, two MIM units at the same corner
* ----------------------------------------------------------------------------
* C2 is taken as 15 times this, since both are made of the same unit.
vc1   c1top 0  pwl(0 {vin} {tstep} {vin} {tstep + 2n} {vin + dv})
xc1a  c1top 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xc1b  c1top 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

.save i(vxa) i(vxb) i(vc1)
.tran 0.5n {tend}

.meas tran qa  integ i(vxa) from={tstep - 10n} to={tend}
.meas tran qb  integ i(vxb) from={tstep - 10n} to={tend}
.meas tran qc1 integ i(vc1) from={tstep - 10n} to={tend}
.meas tran c1_ff   param='-1e15*qc1/dv'
.meas tran cc_ff   param='-1e15*(qa - qb - qc1)/dv'
.meas tran cx_ff   param='-1e15*(qb - 15*qc1)/dv'
.meas tran alpha_core param='qb/(qa - qb)'
.end
