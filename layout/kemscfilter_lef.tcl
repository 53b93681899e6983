# ============================================================================
# kemscfilter_lef.tcl  LEF abstract of the drawn top cell
# ============================================================================
# Run from build/layout after the top is drawn. With -hide every port is a
# pin on its own metal and all other geometry is obstruction.

load kemscfilter
select top cell
lef write ../views/kemscfilter.lef -hide
quit -noprompt
