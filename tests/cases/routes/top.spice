* hand-written top with two estimated loads
.include "leaf.spice"
.subckt top IN OUT VSS
xa IN MID VSS leaf
xb MID OUT VSS leaf
cw_mid MID VSS 4f   $ between the two leaves
cw_in  IN  VSS 1f
.ends top
