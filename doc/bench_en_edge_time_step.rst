==============================================
EN edge bench with a 1 ns time-step limit
==============================================

The first en_edge deck let ngspice take steps of up to 1 ns
(``.tran 0.1n ... 0 1n``) to keep the 16 us record short. The phase edges
were still resolved, but the figures that the post script reads from the
written points were not. On the clock generator's schematic at ff, 1.98 V
and -40 C it read every gap as 3.08 ns, against 3.19 ns from the clkgen
bench, and the time from EN falling to both phases closed as 28 ps, which
no chain of seven gates can reach. The EN ramp and the hold chain fell
between two written points, so the crossings were interpolated across a
step of about 1 ns.

The deck now limits the step to 0.1 ns, as the clkgen bench does through
its print step. The same run then reads 3.19 ns for the gap of every
clocked cycle and 0.83 ns for the hold. A limit of 0.02 ns moves the gap
by 0.02 ns and the hold by 0.07 ns, at five times the run time, so 0.1 ns
was kept. A run takes about a minute.

The failure was shown by rerunning one point of the sweep
(``signoff sim signoff/kemscfilter_clkgen.toml en_edge --corner ff --at
temp=-40 --at edge=0.125 --at tm=0 --schematic``) with step limits of 1,
0.1 and 0.02 ns.
