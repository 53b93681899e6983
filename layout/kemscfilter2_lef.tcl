# ============================================================================
# kemscfilter2_lef.tcl  LEF abstract of the drawn second-order top
# ============================================================================
# Run from build/layout after the top is drawn. With -hide every port is a
# pin on its own metal and all other geometry is obstruction.

load kemscfilter2
select top cell
lef write ../views/kemscfilter2.lef -hide
quit -noprompt
