* ============================================================================
* kemscfilter.spice  filter top level with estimated wire loads
* ============================================================================
.include "../build/netlist/kemscfilter_clkgen.spice"
.include "../build/netlist/kemscfilter_core.spice"
.include "../build/netlist/kemscfilter_buffer.spice"
.include "../build/netlist/kemscfilter_bias.spice"

.subckt kemscfilter VIN VOUT CLK TM EN IBIAS VDD VSS

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xclkgen CLK TM EN PHI1 PHI1B PHI2 PHI2B VDD VSS kemscfilter_clkgen
xcore   VIN X PHI1 PHI1B PHI2 PHI2B VSS      kemscfilter_core
* INN is tied to VOUT here, beside the buffer, so the loop bench can break it
xbuffer X VOUT VOUT VBP EN VDD VSS           kemscfilter_buffer
xbias   IBIAS EN VBP VDD VSS                 kemscfilter_bias

* ----------------------------------------------------------------------------
* Wire loads, estimated until the top is drawn
* ----------------------------------------------------------------------------
* About 0.1 fF per um for a minimum met1 or met2 line over field oxide.
cw_phi1  PHI1  VSS 20f   $ 200 um, clock generator to the switch row
cw_phi1b PHI1B VSS 20f   $ 200 um
cw_phi2  PHI2  VSS 20f   $ 200 um
cw_phi2b PHI2B VSS 20f   $ 200 um
cw_x     X     VSS 5f    $ 50 um, C2 array edge to the buffer gate, counted in alpha
cw_vin   VIN   VSS 10f   $ 100 um, pin to S1
cw_vout  VOUT  VSS 10f   $ 100 um, buffer to pin, including the INN return
cw_vbp   VBP   VSS 5f    $ 50 um, bias to buffer
cw_clk   CLK   VSS 10f   $ 100 um, pin to clock generator
cw_tm    TM    VSS 10f   $ 100 um, pin to clock generator
cw_en    EN    VSS 25f   $ 250 um, pin to clock generator, bias and buffer

.ends kemscfilter
