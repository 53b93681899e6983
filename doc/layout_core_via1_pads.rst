========================================
Via1 on the switch source and drain pads
========================================

The generator's source and drain pads are met1 of 0.23 um width, narrower
than a via1 with its enclosure (0.26 um). A via1 placed centred on a pad met
Magic's via.5a (met1 overlap of via1 of 0.03 um in one direction) along the
slivers of via1 outside the pad, and KLayout's m2.5 (met2 enclosure of 0.085
um on two opposite edges) where the met2 ended flush with the via. The met1
jog that led VIN away from its pad also left a 0.065 um notch against the
pad, which failed met1.2.

Every via1 now sits on met1 as wide as the via over the full pad height, met2
extends 0.03 um past it, and the VIN jog covers the whole pad.

The failure was shown by the drc item of signoff run on the first cut.
