=============================================
Phase line coupling to CTOP in the first cut
=============================================

In the first cut of the drawn core each switch sat in its own slot with
source and drain pads on both sides, CTOP and X ran on one met2 track over
the pads, and the four phase rails ran on met2 just below them. Extracted,
PHI1 coupled 0.256 fF to CTOP, PHI1B 0.050 fF, PHI2 0.040 fF and PHI2B
0.048 fF.

The dummies cancel the charge that each switch's own gate injects, but not
charge coupled from a phase line through the wiring. The PHI1 share is the
one that no dummy answers: 0.256 fF times a 1.8 V edge is about 0.46 fC on
CTOP each cycle, left there when S1 opens. The core bench read an offset of
-1.07 mV at tt and -1.77 mV at ff on the extracted first cut, against
-0.14 mV and -0.46 mV on the schematic; deleting the one PHI1-CTOP capacitor
from the extracted netlist brought the tt figure to -0.016 mV. In the whole
filter tm_diff went from 0.007 mV (tt) and 0.16 mV (ff) on the schematic to
0.90 mV and 1.43 mV with the first cut, which would have taken most of the
2 mV tm_offset limit.

The fix is in the switch row:

- the seven devices form one chain on a single diffusion strip, in the order
  S1, D1, S2, D2X, S2, D2C, S1, so neighbours share source and drain;
- CTOP and X leave the chain to the north, VIN and the gate contacts to the
  south, so a phase line meets CTOP or X only at its own gate;
- a met2 line on VSS runs between the phase rails and the CTOP pads and takes
  what is left of that coupling to ground.

Extracted again (signoff extract signoff/kemscfilter_core.toml
kemscfilter_core, read by kemscfilter.netcap): PHI1 to CTOP 0.020 fF,
PHI1B 0.041 fF, PHI2 0.026 fF, PHI2B 0.052 fF. The core bench on the
extracted core reads an offset of -0.19 mV at tt, -0.05 mV at ss and
-0.54 mV at ff (signoff sim signoff/kemscfilter_core.toml core --corner
tt,ss,ff). The whole-filter figures are in runs/crossings.txt and in the
sign-off report.

The failure was shown by signoff extract and the core bench on the
first-cut layout.
