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
* Wire loads, estimated until the top is drawn
* ----------------------------------------------------------------------------
* About 0.1 fF per um for a minimum met1 or met2 line over field oxide.
* The phase lines reach both switch rows, core B's above core A's.
cw_phi1  PHI1  VSS 40f   $ 400 um, clock generator to both switch rows
cw_phi1b PHI1B VSS 40f   $ 400 um
cw_phi2  PHI2  VSS 40f   $ 400 um
cw_phi2b PHI2B VSS 40f   $ 400 um
cw_xa    XA    VSS 5f    $ 50 um, core A's C2 to core B's S1, counted in both ratios
cw_xb    XB    VSS 5f    $ 50 um, core B's C2 to the buffer gate
cw_vin   VIN   VSS 10f   $ 100 um, pin to S1 of core A
cw_vout  VOUT  VSS 10f   $ 100 um, buffer to pin, including the INN return
cw_vbp   VBP   VSS 5f    $ 50 um, bias to buffer
cw_clk   CLK   VSS 10f   $ 100 um, pin to clock generator
cw_tm    TM    VSS 10f   $ 100 um, pin to clock generator
cw_en    EN    VSS 35f   $ 350 um, pin to clock generator, bias and buffer

.ends kemscfilter2
