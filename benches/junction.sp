kemscfilter leakage of one switch device
* ============================================================================
* junction.sp  what one 0.42 um switch leaks into its source and drain
* ============================================================================
* One nfet_01v8 of the core (W 0.42 um, L 0.15 um), source and drain held at
* 0.4 V, body on VSS, three times: with the junction areas and perimeters of
* the schematic (0.1218 um2 and 1.42 um each side), with the areas alone,
* and with no junction at all (what is left is channel and gate leakage).
.param vin = 0.4

* the supply reaches no device here; it is set for the corner alone
vdd    vdd    0 {vdd}
rvdd   vdd    0 1meg

vfull  dfull  0 {vin}
vfulls sfull  0 {vin}
xfull  dfull 0 sfull 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

varea  darea  0 {vin}
vareas sarea  0 {vin}
xarea  darea 0 sarea 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=0 ps=0

vnone  dnone  0 {vin}
vnones snone  0 {vin}
xnone  dnone 0 snone 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0

.control
op
let full_pa  = -1e12*(i(vfull) + i(vfulls))
let area_pa  = -1e12*(i(varea) + i(vareas))
let none_pa  = -1e12*(i(vnone) + i(vnones))
let perim_pa = full_pa - area_pa
echo "junction_full_pa = $&full_pa"
echo "junction_area_pa = $&area_pa"
echo "junction_perimeter_pa = $&perim_pa"
echo "junction_none_pa = $&none_pa"
.endc
.end
