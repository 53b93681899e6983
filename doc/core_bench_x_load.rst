======================================================
Core bench loaded X with the typical buffer input only
======================================================

Failure
=======

The core bench, which holds row core_f3db, loaded X with a fixed 40.8 fF
capacitor, the buffer's input charge per volt at tt from the bufcap bench
on the schematic. The same capacitor stood at ss and ff, where the bufcap
bench gives 44.7 and 37.4 fF (runs/bufcap.txt), so the row read the ss and
ff corners with the wrong load on X.

Cause
=====

A deck is given its supply and temperature but not its process, so no
per-corner value could be chosen inside it.

Fix
===

X is now loaded by the buffer and bias themselves, from their schematics,
as a follower into 10 pF with the shared IBIAS sink. The input charge that
X sees is then the closed-loop figure of the plan's definition at the
bench's own corner. The figures below come from ``signoff sim
signoff/kemscfilter_core.toml core --corner tt,ss,ff -j 2`` with the core
extracted, before and after the change.

.. list-table::
   :header-rows: 1

   * - Corner
     - core_f3db, 40.8 fF on X
     - core_f3db, buffer on X
   * - tt
     - +0.979 %
     - +0.985 %
   * - ss
     - +0.928 %
     - +0.880 %
   * - ff
     - +1.027 %
     - +1.095 %

The row stays met at every corner. The shifts follow the bufcap figures in
sign and roughly in size, since one fF on X moves f-3dB by about 0.016 %.
The extracted buffer draws about 4 fF more than its schematic
(runs/cx_attempts.txt), which the core bench does not see.
