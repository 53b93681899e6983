=====================================================
MIM ratio mismatch in the simulations and in the plan
=====================================================

Model
=====

Every bench loads the kit's combined continuous models, and the mismatch
runs set MC_MM_SWITCH to 1 in them. The subcircuit
sky130_fd_pr__cap_mim_m3_1 draws one Gaussian number for each instance and
scales its capacitance by

    1 + sw_mm_cmim AGAUSS(0, 1, 1) / sqrt(wc lc mult)

where wc and lc are the drawn W and L plus the edge bias sw_cap_mim_dw
(0.15 um at the nominal capacitor corner). sw_mm_cmim is 4.7e-3 um, listed
as "MIM capacitor Ca CBCM data" among the matching constants of the kit's
global model parameters. A 10 x 10 um unit therefore has 0.047 % sigma on
its drawn area, or 0.046 % with the edge bias. C1 and C2 are instance
arrays of single units (C1[1:0], C2[29:0], MF=1), so each of the 32 units
draws its own number.

The relative sigma of alpha = C2/C1 is the unit's sigma times
sqrt(1/2 + 1/30), about 0.73 times it, and slightly less once the
parasitics on CTOP and X are added. The 300-sample step run at ss and
-40 C (``make mc300``, runs/mc300.txt, core extracted) gives alpha a sigma
of 0.00489, which is 0.033 % of 14.86. A 40-sample run of the corecap bench
at tt (``signoff sim signoff/kemscfilter_core.toml corecap --corner tt
--samples 40``, not recorded under runs/) gives the two standalone C1 units
a sigma of 0.141 fF on 412.09 fF, which is 0.048 % per unit.

Budget
======

The plan's capacitance budget assumes 0.28 % sigma per 10 x 10 um unit and
about 0.2 % for alpha. That is six times what the simulations draw, so the
mc_f3db row never sees the spread that the budget allows for.

Figures
=======

``make mim_ratio_spread`` (runs/mim_ratio_spread.txt) runs the corecap
bench on the extracted core at tt, ss and ff and then
``kemscfilter.ratio_spread``, which draws the 32 unit values 80 times with
seed k for draw k, adds the extracted Cc and Cx, and evaluates the cutoff
equation. The table gives both spreads at the ff corner, where the
nominal error is largest (+1.29 %).

.. list-table::
   :header-rows: 1

   * - Sigma per unit
     - Alpha sigma
     - f-3dB sigma
     - Worst of 80 draws
   * - 0.047 % (kit's model, simulated)
     - 0.034 %
     - 0.033 %
     - +1.35 %
   * - 0.28 % (plan's budget)
     - 0.20 %
     - 0.20 %
     - +1.65 %

At the plan's spread the worst draw is still 3.35 % inside the 5 % window
of the specification's f-3dB rows. The draw counts only the core's
extracted parasitics. The buffer input and the route on X shift the nominal
ratio and hardly the spread, and the transistor rows include them (row f3db
is +0.91 % at tt with every leaf extracted). No design change follows.
