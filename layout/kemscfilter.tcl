# ============================================================================
# kemscfilter.tcl  top cell: four blocks and the routes between them
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Lengths in um, origin at the lower left corner. The clock generator sits
# under the core with a routing channel between them, the buffer sits on
# the core so that X runs straight up into INP, and the bias abuts the
# buffer's west edge, which joins VBP, EN and the rails by abutment. The
# supply trunks run up the west side, VDD on met3 and VSS on met2, and EN
# rises between them and the clock generator.
#
# The core stands clear of the wake RC at the clock generator's west end,
# 26.2 um tall, so the channel is wider than its tracks need. VIN's track
# stays just under the core to keep its route as short as before.

set core_x     31.0
set core_y     30.0
set core_gap   3.0
set clkgen_x   9.0
set clkgen_y   2.0
set vdd_x      1.5
set vss_x      4.0
set en_x       6.5
set trunk_w    2.0
set margin     2.0

# channel track of each net under the core
set tracks [list \
    VSS   9.5 \
    PHI1  11.1 \
    PHI1B 11.9 \
    PHI2  12.7 \
    PHI2B 13.5 \
    VIN   [expr {$core_y - 5.7}] \
]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    set grid 0.005
    foreach name {x1 y1 x2 y2} {
        set $name [expr {round([set $name] / $grid) * $grid}]
    }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc hwire {layer y x1 x2 {w 0.4}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

# vias from metal level low to level high, centred on (x, y)
proc stack {x y low high} {
    set metal {0 m1 m2 m3 m4}
    set pad   {0 0.16 0.2 0.25 0.25}
    set cut   {0 via1 via2 via3}
    set size  {0 0.13 0.14 0.16}
    for {set level $low} {$level <= $high} {incr level} {
        square [lindex $metal $level] $x $y [lindex $pad $level]
        if {$level < $high} {
            square [lindex $cut $level] $x $y [lindex $size $level]
        }
    }
}

# Ports of a drawn block, read from the labels of its .mag file, as
# NAME {layer x1 y1 x2 y2} in um from the block's origin.
proc ports {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] ni {flabel rlabel}} continue
        lassign $line - layer x1 y1 x2 y2
        dict set found [lindex $line end] [list $layer \
            [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
    }
    return $found
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent ${x}um ${y}um
    identify $name
    set ::origin($name) [list $x $y]
    set ::extent($name) [box values]
    set ::port($name) [ports $cell]
}

# port box of a placed block in the top cell's coordinates
proc at {name port} {
    lassign $::origin($name) x y
    lassign [dict get $::port($name) $port] layer x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc centre_x {name port} {
    lassign [at $name $port] x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

proc centre_y {name port} {
    lassign [at $name $port] x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

proc track {net} { dict get $::tracks $net }

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

cellname create kemscfilter
load kemscfilter
units microns

place kemscfilter_core core $core_x $core_y
set core_top [lindex $extent(core) 3]

# buffer INP straight over the core's X
set buffer_x [expr {[lindex [at core X] 0] - [lindex [dict get [ports kemscfilter_buffer] INP] 1]}]
set buffer_y [expr {$core_top + $core_gap}]
place kemscfilter_buffer buffer $buffer_x $buffer_y

# bias against the buffer's west edge
set bias_width [lindex [dict get [ports kemscfilter_bias] VBP] 3]
place kemscfilter_bias bias [expr {$buffer_x - $bias_width}] $buffer_y

# Clock generator with its phases east of the core's, so every phase runs
# west in the channel. Phases keep the same order at both ends.
place kemscfilter_clkgen clkgen $clkgen_x $clkgen_y
set clkgen_top [lindex [at clkgen PHI1] 3]

set right [expr {max([lindex $extent(core) 2], [lindex $extent(clkgen) 2], [lindex $extent(buffer) 2] + 2.0) + $margin}]

# ----------------------------------------------------------------------------
# X, shielded
# ----------------------------------------------------------------------------
# X runs 3 um on met4 from the core's top edge into INP. A VSS line on
# either side stands on the core's bottom-plate met3, clear of the met3 cut
# around X's own exit.

lassign [at core X] x1 y1 x2 y2
rect m4 $x1 $y1 $x2 [expr {$buffer_y + 0.5}]
set x_mid [expr {($x1 + $x2) / 2.0}]
foreach side {-1 1} {
    set x [expr {$x_mid + $side * 2.0}]
    stack $x [expr {$core_top - 0.6}] 3 4
    vwire m4 $x [expr {$core_top - 0.85}] [expr {$buffer_y - 0.3}]
}

# ----------------------------------------------------------------------------
# Phases and VIN in the channel
# ----------------------------------------------------------------------------
# Verticals on met1 and tracks on met2, so that a track crosses the other
# nets' verticals without touching them.

foreach net {PHI1 PHI1B PHI2 PHI2B} {
    set from [centre_x clkgen $net]
    set to   [centre_x core $net]
    set y    [track $net]
    vwire m1 $from [lindex [at clkgen $net] 1] [expr {$y + 0.16}] 0.26
    stack $from $y 1 2
    hwire m2 $y $from $to 0.3
    stack $to $y 1 2
    vwire m1 $to [expr {$y - 0.16}] [expr {$core_y + 0.3}] 0.26
}

# VIN comes in on met4, above every supply and phase wire
set x [centre_x core VIN]
set y [track VIN]
vwire m1 $x [expr {$y - 0.16}] [expr {$core_y + 0.3}] 0.26
stack $x $y 1 4
hwire m4 $y 0.0 $x

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

vwire m3 $vdd_x 0.0 [expr {$buffer_y + 2.0}] $trunk_w
vwire m2 $vss_x 0.0 [expr {$buffer_y + 31.5}] $trunk_w
set vdd_edge [expr {$vdd_x - $trunk_w / 2}]
set vss_edge [expr {$vss_x - $trunk_w / 2}]

# core VSS down to the lowest track
set x [centre_x core VSS]
set y [track VSS]
vwire m1 $x [expr {$y - 0.16}] [expr {$core_y + 0.3}]
stack $x $y 1 2
hwire m2 $y $vss_edge $x

# clock generator rails, VSS on met2 and VDD up to met3
lassign [at clkgen VSS] x1 y1 x2 y2
rect m2 $vss_edge $y1 $x2 $y2
lassign [at clkgen VDD] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
rect m2 [expr {$x1 - 1.5}] $y1 $x2 $y2
stack [expr {$x1 - 1.2}] $y 2 3
hwire m3 $y $vdd_edge [expr {$x1 - 1.2}] 0.5

# buffer and bias rails from the bias's west edge
lassign [at bias VDD] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
rect m1 [expr {$x1 - 1.2}] $y1 $x2 $y2
stack [expr {$x1 - 0.95}] $y 1 3
hwire m3 $y $vdd_edge [expr {$x1 - 0.95}] 0.6

lassign [at bias VSS] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
rect m1 [expr {$vss_x - 0.2}] $y1 $x2 $y2
stack $vss_x $y 1 2

# ----------------------------------------------------------------------------
# IBIAS, VOUT and the follower's feedback
# ----------------------------------------------------------------------------

lassign [at bias IBIAS] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
rect m2 [expr {$x1 - 1.0}] $y1 $x2 $y2
stack [expr {$x1 - 0.75}] $y 2 4
hwire m4 $y 0.0 [expr {$x1 - 0.75}]

# INN joins OUT just east of the buffer
lassign [at buffer OUT] x1 y1 x2 y2
set bar_x [expr {$x2 + 1.0}]
set inn_y [centre_y buffer INN]
rect m3 $x1 $y1 $right $y2
vwire m3 $bar_x [expr {$inn_y - 0.25}] $y2 0.5
lassign [at buffer INN] x1 y1 x2 y2
rect m2 $x1 $y1 [expr {$bar_x + 0.2}] $y2
stack $bar_x $inn_y 2 3

# ----------------------------------------------------------------------------
# EN
# ----------------------------------------------------------------------------
# From the clock generator's EN west under the cell on met2, up the riser
# between the trunks and the clock generator (met1 under the generator's
# VDD strap, met3 above it), east on met4 in the gap under the bias, and up
# the bias's east column to its EN line, which the buffer shares.

lassign [at clkgen EN] x1 y1 x2 y2
set en_clkgen_x [expr {($x1 + $x2) / 2.0}]
set en_low      0.8
set en_turn     4.2
set en_gap      [expr {$core_top + $core_gap / 2.0}]
stack $en_clkgen_x $en_low 1 2
hwire m2 $en_low $en_x $en_clkgen_x 0.3
stack $en_x $en_low 1 2
vwire m1 $en_x $en_low $en_turn 0.26
stack $en_x $en_turn 1 3
vwire m3 $en_x $en_turn $en_gap
stack $en_x $en_gap 3 4

lassign [at bias EN] x1 y1 x2 y2
set en_bias_x [expr {$x2 - 1.0}]
set en_bias_y [expr {($y1 + $y2) / 2.0}]
hwire m4 $en_gap $en_x [expr {$en_bias_x + 0.2}]
vwire m4 $en_bias_x [expr {$en_gap - 0.2}] $en_bias_y
stack $en_bias_x $en_bias_y 2 4

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}

# CLK, TM and EN down to the bottom edge
foreach net {CLK TM EN} {
    lassign [at clkgen $net] x1 y1 x2 y2
    rect m1 $x1 0.0 $x2 $y2
}

set y [track VIN]
pin VIN   m4 0.0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}] 1
lassign [at buffer OUT] x1 y1 x2 y2
pin VOUT  m3 [expr {$right - 0.5}] $y1 $right $y2 2
lassign [at clkgen CLK] x1 y1 x2 y2
pin CLK   m1 $x1 0.0 $x2 0.3 3
lassign [at clkgen TM] x1 y1 x2 y2
pin TM    m1 $x1 0.0 $x2 0.3 4
lassign [at clkgen EN] x1 y1 x2 y2
pin EN    m1 $x1 0.0 $x2 0.3 5
set y [centre_y bias IBIAS]
pin IBIAS m4 0.0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}] 6
pin VDD   m3 $vdd_edge 0.0 [expr {$vdd_edge + $trunk_w}] 0.5 7
pin VSS   m2 $vss_edge 0.0 [expr {$vss_edge + $trunk_w}] 0.5 8

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force kemscfilter
gds write kemscfilter
quit -noprompt
