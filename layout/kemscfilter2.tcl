# ============================================================================
# kemscfilter2.tcl  second-order top cell: two cores in cascade
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Lengths in um, origin at the lower left corner. Core A, the clock
# generator under it, the supply trunks, VIN and EN sit as in kemscfilter.
# Core B stands directly above core A across a narrow channel, moved east
# so that its VIN pin lies straight over core A's X exit. XA then rises on
# met4 across the channel alone, between two VSS lines, and meets no phase
# line. The channel carries core B's VSS and phase tracks, and the phases
# rise to it on met1 from the clock generator's pins, east of core A. The
# buffer and bias sit on core B as they sit on the core in kemscfilter.

set corea_x    31.0
set corea_y    30.0
set channel    3.6
set core_gap   3.0
set clkgen_x   9.0
set clkgen_y   2.0
set vdd_x      1.5
set vss_x      4.0
set en_x       6.5
set trunk_w    2.0
set margin     2.0

# channel track of each net under core A
set tracks_a [list \
    VSS   9.5 \
    PHI1  11.1 \
    PHI1B 11.9 \
    PHI2  12.7 \
    PHI2B 13.5 \
    VIN   [expr {$corea_y - 5.7}] \
]

# channel track of each net under core B, above core A's top edge
set tracks_b [list \
    VSS   0.7 \
    PHI1  1.3 \
    PHI1B 1.9 \
    PHI2  2.5 \
    PHI2B 3.1 \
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

# port centre of an unplaced block, from its own origin
proc local_x {ports port} {
    lassign [dict get $ports $port] layer x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

proc track_a {net} { dict get $::tracks_a $net }
proc track_b {net} { expr {$::corea_top + [dict get $::tracks_b $net]} }

# Two VSS lines on met4 beside a core's X exit, from the stacks on its
# bottom-plate met3 (clear of the met3 cut around the exit) up to y2.
proc shields {name y2} {
    set x_mid [centre_x $name X]
    set top [lindex $::extent($name) 3]
    set lines {}
    foreach side {-1 1} {
        set x [expr {$x_mid + $side * 2.0}]
        stack $x [expr {$top - 0.6}] 3 4
        vwire m4 $x [expr {$top - 0.85}] $y2
        lappend lines $x
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

cellname create kemscfilter2
load kemscfilter2
units microns

set core [ports kemscfilter_core]
place kemscfilter_core corea $corea_x $corea_y
set corea_top [lindex $extent(corea) 3]

# core B's VIN straight over core A's X
set coreb_x [expr {$corea_x + [local_x $core X] - [local_x $core VIN]}]
set coreb_y [expr {$corea_top + $channel}]
place kemscfilter_core coreb $coreb_x $coreb_y
set coreb_top [lindex $extent(coreb) 3]

# buffer INP straight over core B's X
set buffer_x [expr {[lindex [at coreb X] 0] - [lindex [dict get [ports kemscfilter_buffer] INP] 1]}]
set buffer_y [expr {$coreb_top + $core_gap}]
place kemscfilter_buffer buffer $buffer_x $buffer_y

# bias against the buffer's west edge
set bias_width [lindex [dict get [ports kemscfilter_bias] VBP] 3]
place kemscfilter_bias bias [expr {$buffer_x - $bias_width}] $buffer_y

# Clock generator with its phases east of both cores' phase pins, so every
# phase runs west in both channels. Phases keep the same order at each end.
place kemscfilter_clkgen clkgen $clkgen_x $clkgen_y

set right [expr {max([lindex $extent(coreb) 2], [lindex $extent(clkgen) 2], [lindex $extent(buffer) 2] + 2.0) + $margin}]

# ----------------------------------------------------------------------------
# XA and XB, shielded
# ----------------------------------------------------------------------------
# XA runs up the channel on met4 from core A's top edge and drops to met1
# just under core B's VIN pin. XB runs 3 um on met4 from core B's top edge
# into INP, as X does in kemscfilter.

lassign [at corea X] x1 y1 x2 y2
set xa_x [expr {($x1 + $x2) / 2.0}]
set xa_drop [expr {$coreb_y - 0.35}]
rect m4 $x1 $y1 $x2 [expr {$xa_drop + 0.25}]
stack $xa_x $xa_drop 1 4
vwire m1 $xa_x [expr {$xa_drop - 0.16}] [expr {$coreb_y + 0.3}] 0.26

# XA's VSS lines also join core B's VSS track
foreach x [shields corea [expr {$coreb_y - 0.3}]] {
    stack $x [track_b VSS] 2 4
}

lassign [at coreb X] x1 y1 x2 y2
rect m4 $x1 $y1 $x2 [expr {$buffer_y + 0.5}]
shields coreb [expr {$buffer_y - 0.3}]

# ----------------------------------------------------------------------------
# Phases and VIN in the channels
# ----------------------------------------------------------------------------
# Verticals on met1 and tracks on met2, so that a track crosses the other
# nets' verticals without touching them. Each phase rises on one met1 line
# from its clock generator pin past core A's track to core B's.

foreach net {PHI1 PHI1B PHI2 PHI2B} {
    set from [centre_x clkgen $net]
    vwire m1 $from [lindex [at clkgen $net] 1] [expr {[track_b $net] + 0.16}] 0.26
    foreach {name y} [list corea [track_a $net] coreb [track_b $net]] {
        set to [centre_x $name $net]
        stack $from $y 1 2
        hwire m2 $y $from $to 0.3
        stack $to $y 1 2
        vwire m1 $to [expr {$y - 0.16}] [expr {[lindex $origin($name) 1] + 0.3}] 0.26
    }
}

# VIN comes in on met4, above every supply and phase wire
set x [centre_x corea VIN]
set y [track_a VIN]
vwire m1 $x [expr {$y - 0.16}] [expr {$corea_y + 0.3}] 0.26
stack $x $y 1 4
hwire m4 $y 0.0 $x

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

vwire m3 $vdd_x 0.0 [expr {$buffer_y + 2.0}] $trunk_w
vwire m2 $vss_x 0.0 [expr {$buffer_y + 31.5}] $trunk_w
set vdd_edge [expr {$vdd_x - $trunk_w / 2}]
set vss_edge [expr {$vss_x - $trunk_w / 2}]

# each core's VSS to its lowest track
foreach {name y} [list corea [track_a VSS] coreb [track_b VSS]] {
    set x [centre_x $name VSS]
    vwire m1 $x [expr {$y - 0.16}] [expr {[lindex $origin($name) 1] + 0.3}]
    stack $x $y 1 2
    hwire m2 $y $vss_edge $x
}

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
# As in kemscfilter, with the met3 riser carried on past both cores to the
# gap under the bias.

lassign [at clkgen EN] x1 y1 x2 y2
set en_clkgen_x [expr {($x1 + $x2) / 2.0}]
set en_low      0.8
set en_turn     4.2
set en_gap      [expr {$coreb_top + $core_gap / 2.0}]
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

set y [track_a VIN]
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
writeall force kemscfilter2
gds write kemscfilter2
quit -noprompt
