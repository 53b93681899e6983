# Runs outside CI

Each `.txt` file here is written by the make target of the same name (see
the Makefile, section "Runs outside CI"), except where its first line says
otherwise. The first line names the target and the revision. A revision
with "+changes" had uncommitted edits in xschem/, spice/, benches/, layout/,
kemscfilter/ or signoff/ when the run started. For the files in this folder
those edits were, as read back from git against the later commits:

- 944c226+changes (crossings): the [[fault]] entries of the sign-off
  configurations and the picture target; no circuit, layout or bench edit.
- 20e086c+changes (bufcap, core_extracted, faults, twophase): the junction
  bench and its [[bench]] entry, and a comment in benches/core.sp; no
  circuit or layout edit.

Files made before the core was drawn (margin, clkgen, faults_schematic,
ctop_dummy_removed) ran on the schematic of every cell. The others ran with
the core extracted from its layout, unless the command line says
`--schematic`; the buffer, bias and clock generator are always from their
schematics.
