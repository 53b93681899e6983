=====================================
Substrate tap under the mirror load
=====================================

In the first cut of the drawn buffer the substrate was tapped by one VSS
rail along the top of the NMOS row. The mirror load devices are 15 um tall,
so the lower end of their diffusion lay 15.9 um from that rail, and Magic's
full rules reported twelve LU.2 boxes (N-diffusion farther than 15 um from a
P-tap) along the bottom of the load and its dummies. The second stage,
10 um tall, was inside the limit.

A second rail of the same tap cannot run the width of the cell there,
because the VBP gate line of the current sources and the MIRROR gate line
of the load sit 1.8 um apart. A short tap now runs under the load alone,
between the n-well and the MIRROR line, with a narrow met1 strap. It is
tied to VSS through the met1 of the two load dummies, which already join
their gates and both strips to the top rail.

The failure was shown by Magic's DRC on the first cut, before the first
signoff run.
