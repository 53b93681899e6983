=======================================
CTOP load above budget in the first cut
=======================================

The first cut of the core extracted 12.2 fF on CTOP besides the two C1 units
(11.2 fF to VSS, 0.5 fF to X), against the 10 fF budget. The units were in
the generator's orientation, so their top contacts ran along y and the C1
pair had to be joined by a 15 um met4 bar in the row gap. CTOP then ran down
a column gap beside the met4 bottom-plate contacts of the next column, and
each switch sat in its own guard ring at a 1.58 um pitch with a met2 bus and
stubs above the row.

Nearly all of the load is fringe from the wire to the substrate and the
nearby VSS met3 and met4, about 75 aF per um of met4, so length is what
counts. The fix has three parts:

- every unit is turned by 270 degrees, so both C1 contacts reach the middle
  column gap directly and the bar is gone. That gap now holds no met4.
- the row shares one ptap ring at a 1.0 um pitch, and CTOP runs on a single
  met2 track over the source and drain pads, with no stubs.
- the row sits 1.5 um below the array, and the met3 fill is cut out of the
  CTOP column gap.

The extracted load is now 8.76 fF, of which 3.74 fF is the plate overlap of
the C1 contact strips (see layout_core_mim_top_contact.rst), 1.72 fF the
switch row and 3.30 fF the route.

The switch row was later redrawn as one shared-diffusion chain (see
layout_core_phase_coupling.rst), which moved the figures a little. From
``make core_extracted`` (runs/core_extracted.txt), read from the extracted
netlist by kemscfilter.netcap: C(CTOP) = 8.67 fF, of which 7.06 fF to VSS,
1.32 fF to X and 0.29 fF to VIN and the phases. The corecap bench adds the
switches' own junction and gate capacitance and measures everything on CTOP
besides C1 as charge per volt: 9.37 fF at tt, 9.38 fF at ss and 10.16 fF at
ff on the extracted core (3.47, 3.56 and 4.33 fF on the schematic, devices
alone). At ff, with the junctions hot, the total is 0.16 fF over the
10 fF budget. Part of that may be the extraction itself, which gives CTOP
more diffusion than is drawn (core_leakage.rst). A VSS shield line between
the phase rails and CTOP was taken out in a trial: C(CTOP) fell by 0.04 fF
only while PHI1 to CTOP rose from 0.020 to 0.052 fF, so it stays. The
route length from the centre C1 pair to the switch row and the contact
strips of the two C1 units, each at the least width, are what is left. The
effect on the pole is inside core_f3db (+1.03 % at ff).

The failure was shown by signoff extract on the first-cut layout.
