* ============================================================================
* kemscfilter2.spice  second-order top level with estimated wire loads
* ============================================================================
.include "../build/netlist/kemscfilter_clkgen.spice"
.include "../build/netlist/kemscfilter_core.spice"
.include "../build/netlist/kemscfilter_buffer.spice"
.include "../build/netlist/kemscfilter_bias.spice"

.subckt kemscfilter2 VIN VOUT CLK TM EN IBIAS VDD VSS

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* Core B samples XA through its S1, so XA is the second section's input
* and no buffer sits between the cores.
xclkgen CLK TM EN PHI1 PHI1B PHI2 PHI2B VDD VSS kemscfilter_clkgen
xcorea  VIN XA PHI1 PHI1B PHI2 PHI2B VSS       kemscfilter_core
xcoreb  XA  XB PHI1 PHI1B PHI2 PHI2B VSS       kemscfilter_core
xbuffer XB VOUT VOUT VBP EN VDD VSS            kemscfilter_buffer
xbias   IBIAS EN VBP VDD VSS                   kemscfilter_bias

* ----------------------------------------------------------------------------
* Wire loads, at least the drawn routes
* ----------------------------------------------------------------------------
* Each value covers the route extracted from the drawn top (its total less
* the leaves' own share on that net, make routes2), given beside it. The
* phases rise past core A on met1 and run in both channels.
cw_phi1  PHI1  VSS 40f   $ drawn 31.5 fF, 266 um, clock generator to both switch rows
cw_phi1b PHI1B VSS 40f   $ drawn 34.3 fF, 269 um
cw_phi2  PHI2  VSS 45f   $ drawn 42.1 fF, 339 um
cw_phi2b PHI2B VSS 40f   $ drawn 37.3 fF, 338 um
cw_xa    XA    VSS 5f    $ drawn 0.61 fF, 4 um of met4 from core A's C2 to core B's S1, counted in both ratios
cw_xb    XB    VSS 5f    $ drawn 0.32 fF, core B's C2 to the buffer gate
cw_vin   VIN   VSS 10f   $ drawn 9.39 fF, pin to S1 of core A
cw_vout  VOUT  VSS 10f   $ drawn 3.53 fF, buffer to pin, including the INN return
cw_vbp   VBP   VSS 5f    $ drawn 1.02 fF, bias to buffer
cw_clk   CLK   VSS 10f   $ drawn 0.20 fF, pin to clock generator
cw_tm    TM    VSS 10f   $ drawn 0.20 fF, pin to clock generator
cw_en    EN    VSS 35f   $ drawn 29.1 fF, pin to clock generator, bias and buffer

.ends kemscfilter2
