================================================
MIM top contact extracted as plate-to-plate load
================================================

With the generator's default top contact (ccov 100), the via3 field and its
met4 cover the whole 9.6 x 9.6 um inside of the capm plate. Magic keeps the
MIM plate on a plane of its own, so it does not screen the met4 from the met3
bottom plate, and it extracts 9.49 fF between the two plates of every unit, in
parallel with the sky130_fd_pr__cap_mim_m3_1 device. On the two C1 units this
is about 19 fF on CTOP, twice the 10 fF budget, before any wiring.

Every unit is now drawn with ccov 3, which leaves one via3 strip of the
minimum 0.32 um width across the middle of the plate. The overlap term drops
to 1.86 fF per unit, mostly fringe from the two long edges of the strip.
Because C1, C2 and the dummies use the same unit, the term scales C1 and C2
alike and leaves the ratio unchanged.

The failure was shown by extracting a single unit of each contact width with
Magic's ngspice style and cthresh 0, as signoff extract does.
