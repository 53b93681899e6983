=========================================
Substrate tap beside the wake capacitor
=========================================

The wake capacitor MCW is a 22 x 20 um nfet gate west of the clock
generator's row, with its source and drain columns on its east and west
edges. Its diffusion reaches 24 um above the VSS rail, whose tap strip was
the only substrate tap nearby, and Magic's DRC reported two LU.2 boxes
(N-diffusion farther than 15 um from a P-tap) at the top of the device.

A tap strip now runs up beside each column, 0.3 um clear of the
diffusion, and a met1 strap ties it to the column, which is on VSS. Every
point of the diffusion is then within 11 um of a tap.

The failure was shown by ``signoff run signoff/kemscfilter_clkgen.toml
--only drawn`` on the first drawn cell.
