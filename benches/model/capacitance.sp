kemscfilter model, core capacitance in each phase
* ============================================================================
* capacitance.sp  charge per volt on CTOP and X, phases held
* ============================================================================
.param vin   = 0.4
.param dv    = 10m
.param tstep = 100n
.param tend  = 300n

vdd   vdd   0  {vdd}
vsig  vsig  0  {vin}

* ----------------------------------------------------------------------------
* Phi2: X and CTOP joined, the sharing node
* ----------------------------------------------------------------------------
vshare xshare 0 pwl(0 {vin} {tstep} {vin} {tstep + 2n} {vin + dv})
xshare vsig xshare 0 vdd vdd 0 0 kemscfilter_core

* ----------------------------------------------------------------------------
* Phi1: X alone, CTOP driven from VIN
* ----------------------------------------------------------------------------
vhold  xhold  0 pwl(0 {vin} {tstep} {vin} {tstep + 2n} {vin + dv})
xhold  vsig xhold vdd 0 0 vdd 0 kemscfilter_core

* ----------------------------------------------------------------------------
* Phi1: CTOP to X coupling, VIN stepped and X held
* ----------------------------------------------------------------------------
* The charge that the held X source takes back is the coupling alone. It
* counts on the CTOP side in the pole, so the model moves it there.
vstep  vstep  0 pwl(0 {vin} {tstep} {vin} {tstep + 2n} {vin + dv})
vcoupled xcoupled 0 {vin}
xcoupled vstep xcoupled vdd 0 0 vdd 0 kemscfilter_core

* ----------------------------------------------------------------------------
* Phi2: the VIN side, S1 open and X held
* ----------------------------------------------------------------------------
* In kemscfilter2 core B's VIN side is part of XA whenever its S1 is open.
vside  xside  0 pwl(0 {vin} {tstep} {vin} {tstep + 2n} {vin + dv})
vsidex sidex  0 {vin}
xside  xside sidex 0 vdd vdd 0 0 kemscfilter_core

* ----------------------------------------------------------------------------
* Drawn C1, two MIM units
* ----------------------------------------------------------------------------
vc1   c1top 0  pwl(0 {vin} {tstep} {vin} {tstep + 2n} {vin + dv})
xc1a  c1top 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xc1b  c1top 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

.save i(vshare) i(vhold) i(vcoupled) i(vside) i(vc1)
.tran 0.5n {tend}

.meas tran qshare   integ i(vshare)   from={tstep - 10n} to={tend}
.meas tran qhold    integ i(vhold)    from={tstep - 10n} to={tend}
.meas tran qcoupled integ i(vcoupled) from={tstep - 10n} to={tend}
.meas tran qside    integ i(vside)    from={tstep - 10n} to={tend}
.meas tran qc1      integ i(vc1)      from={tstep - 10n} to={tend}
.meas tran share_ff    param='-1e15*qshare/dv'
.meas tran hold_ff     param='-1e15*qhold/dv'
.meas tran coupling_ff param='1e15*qcoupled/dv'
.meas tran vin_side_ff param='-1e15*qside/dv'
.meas tran c1_ff       param='-1e15*qc1/dv'
.end
