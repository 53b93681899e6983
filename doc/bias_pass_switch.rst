=====================================
IBIAS pass switch of the bias cell
=====================================

In power-down the pass switch MS separates the IBIAS pin from DIODE, the node
that holds the gate and drain of MB and the end of RB. When enabled it
carries the 5 uA of the outside sink with DIODE about 0.86 V above VSS at
ss, 1.62 V, -40 C, which is all the gate drive that a pfet with its gate on
VSS can get. In power-down DIODE rises to VDD through RB and the pin is
clamped to VSS, so the switch must block the whole supply.

The first candidates were pfets in the n-well of MB, on VDD. The source
then sits about 0.75 V below its well at ss, -40 C, and the body effect
leaves too little overdrive. The pass_switch bench (runs/bias_buffer_pd.txt,
schematic, W 20 um each) gave these figures.

.. list-table::
   :header-rows: 1

   * - Switch
     - Drop at 5 uA, ss
     - Off current, ff, 125 C
   * - pfet_01v8_lvt, L 0.35 um, well on VDD
     - 9.5 mV
     - 12.1 uA
   * - pfet_01v8_lvt, L 1 um, well on VDD
     - 2.76 V (cannot carry 5 uA)
     - 0.11 uA
   * - pfet_01v8, L 0.5 um, well on DIODE
     - 16.9 V (cannot carry 5 uA)
     - 16 pA

The short lvt device would spend four times the power-down limit on its own
off current, and the long one and the standard-threshold device do not
conduct at ss, -40 C.

MS is now pfet_01v8_lvt at W 20 um, L 1 um in an n-well of its own, tied to
DIODE, drawn as four fingers of W 5 um. With no body effect it drops 21.9 mV
at ss, -40 C, 4.9 mV at tt and 3.3 mV at ff, and its off current at ff,
125 C is 0.14 uA (buffer_pd bench, schematic). The drop
lowers only the pin, because no DC current flows in RB, so VBP and the
buffer's headroom are unchanged.
