# ============================================================================
# kemscfilter_core.tcl  switch row and MIM array of the core
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Lengths in um. Unit (row, col) of the 6 x 10 array is centred on
# (unit_x col, unit_y row), and row 0 faces the switch row. Every unit is
# turned by 270 degrees, so its top plate contact runs along x and its bottom
# plate contact lies along its upper edge.

set cols        10
set rows        6
set pitch_x     15.5
set pitch_y     12.0
set array_x0    5.2
set array_y0    12.93
set c1_units    {{3 4} {2 5}}

set row_y       5.5
set slot_pitch  1.0

# device  slot  left  right  gate
set devices {
    XMS2_1  0     X     CTOP   PHI2
    XMS1_1  1     VIN   CTOP   PHI1
    XMD1    2     CTOP  CTOP   PHI1B
    XMD2C   3     CTOP  CTOP   PHI2B
    XMS1_0  4     CTOP  VIN    PHI1
    XMS2_0  5     CTOP  X      PHI2
    XMD2X   6     X     X      PHI2B
}

# rail  y
set rails {
    PHI1  4.35
    PHI1B 3.65
    PHI2  2.95
    PHI2B 2.25
}
set vin_y 1.0

# ----------------------------------------------------------------------------
# Unit geometry
# ----------------------------------------------------------------------------
# Offsets from the unit centre, as the generator draws the turned unit.

set strip_half   4.805
set strip_low    -0.895
set strip_high   -0.565
set bottom_high  5.91
set m3_half_x    5.2
set m3_half_y    5.93

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc unit_x {col}  { expr {$::array_x0 + $col * $::pitch_x} }
proc unit_y {row}  { expr {$::array_y0 + $row * $::pitch_y} }
proc slot_x {slot} { expr {$::channel_x + ($slot - 2.5) * $::slot_pitch} }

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

# met4 along the top plate contact of a row, from x1 to x2
proc line {row x1 x2} {
    set y [unit_y $row]
    rect m4 $x1 [expr {$y + $::strip_low}] $x2 [expr {$y + $::strip_high}]
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc role {row col} {
    if {$row == 0 || $row == $::rows - 1 || $col == 0 || $col == $::cols - 1} {
        return dummy
    }
    if {[lsearch -exact $::c1_units [list $row $col]] >= 0} {
        return c1
    }
    return c2
}

# met2 to met4, centred on the met2 track at (x, y)
proc stack {x y} {
    rect m2   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.25}] [expr {$y - 0.2}]  [expr {$x + 0.25}] [expr {$y + 0.75}]
    rect via3 [expr {$x - 0.16}] [expr {$y + 0.37}] [expr {$x + 0.16}] [expr {$y + 0.69}]
    rect m4   [expr {$x - 0.2}]  [expr {$y + 0.32}] [expr {$x + 0.2}]  [expr {$y + 0.74}]
}

set channel_x [expr {[unit_x 4] + $pitch_x / 2.0}]
set x_left    [expr {$channel_x - $pitch_x}]
set x_right   [expr {$channel_x + $pitch_x}]
set track_y   [expr {$row_y + 0.155}]
set top_edge  [expr {[unit_y [expr {$rows - 1}]] + $m3_half_y}]

# ----------------------------------------------------------------------------
# Generator cells
# ----------------------------------------------------------------------------
# The top plate is contacted by one narrow via3 strip across the middle of
# the unit (ccov 3). With the full via3 field, Magic counts about 9.5 fF from
# the met4 over the plate to the bottom plate of every unit, and on C1 that
# would take the whole CTOP budget.

set mim  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
              w 10 l 10 ccov 3]
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 0.42 l 0.15 nf 1 m 1 guard 0 topc 0]

cellname create kemscfilter_core
load kemscfilter_core

# ----------------------------------------------------------------------------
# MIM array
# ----------------------------------------------------------------------------

array set count  {c1 0 c2 0 dummy 0}
array set prefix {c1 XC1 c2 XC2 dummy XCD}

for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        set kind [role $row $col]
        place $mim $prefix($kind)_$count($kind) [unit_x $col] [unit_y $row] 270
        incr count($kind)
    }
}

# bottom plates
rect m3 [expr {[unit_x 0] - $m3_half_x}] [expr {[unit_y 0] - $m3_half_y}] \
        [expr {[unit_x [expr {$cols - 1}]] + $m3_half_x}] $top_edge

# Met3 is kept out of the column gap that carries CTOP, where it would add
# to the load on C1.
box values [expr {[unit_x 4] + $m3_half_x}]um [expr {[unit_y 0] - $m3_half_y}]um \
           [expr {[unit_x 5] - $m3_half_x}]um [expr {[unit_y 3] + 1.5}]um
erase m3

# dummy top plates
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        if {[role $row $col] eq "dummy"} {
            set x [unit_x $col]
            set y [unit_y $row]
            rect m4 [expr {$x - 1.0}] [expr {$y + $strip_low}] \
                    [expr {$x + 1.0}] [expr {$y + $bottom_high}]
        }
    }
}

# ----------------------------------------------------------------------------
# X on met4
# ----------------------------------------------------------------------------

# rows, not across the CTOP gap below the C1 pair
for {set row 1} {$row < $rows - 1} {incr row} {
    for {set col 1} {$col < $cols - 2} {incr col} {
        set next [expr {$col + 1}]
        if {[role $row $col] ne "c2" || [role $row $next] ne "c2"} continue
        if {$col == 4 && $row < 4} continue
        line $row [expr {[unit_x $col] + $strip_half}] [expr {[unit_x $next] - $strip_half}]
    }
}

# columns at both sides
foreach col {1 7} {
    set x [expr {[unit_x $col] + $pitch_x / 2.0}]
    rect m4 [expr {$x - 0.25}] [expr {[unit_y 1] + $strip_low}] \
            [expr {$x + 0.25}] [expr {[unit_y 4] + $strip_high}]
}

# drops to the switch row, exit at the top edge
foreach x [list $x_left $x_right] {
    stack $x $track_y
    rect m4 [expr {$x - 0.25}] [expr {$track_y + 0.32}] \
            [expr {$x + 0.25}] [expr {[unit_y 1] + $strip_high}]
}
rect m4 [expr {$channel_x - 0.25}] [expr {[unit_y 4] + $strip_low}] \
        [expr {$channel_x + 0.25}] $top_edge

# ----------------------------------------------------------------------------
# CTOP on met4
# ----------------------------------------------------------------------------
# The two C1 units face the column gap from either side, and CTOP runs
# straight down that gap to the switch row.

# C1 top contacts
foreach unit $c1_units {
    lassign $unit row col
    set x [unit_x $col]
    if {$x < $channel_x} {
        line $row [expr {$x + $strip_half}] [expr {$channel_x + 0.15}]
    } else {
        line $row [expr {$channel_x - 0.15}] [expr {$x - $strip_half}]
    }
}

stack $channel_x $track_y
rect m4 [expr {$channel_x - 0.15}] [expr {$track_y + 0.32}] \
        [expr {$channel_x + 0.15}] [expr {[unit_y 3] + $strip_high}]

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------
# Source and drain pads at y row_y - 0.055 to row_y + 0.365, gate pad below.
# CTOP and X leave north on one met2 track, VIN and the gates leave south.

proc terminal {x side net} {
    global row_y vin_y
    set s     [expr {$side eq "left" ? -1 : 1}]
    set low   [expr {$row_y - 0.055}]
    set high  [expr {$row_y + 0.365}]
    if {$net eq "VIN"} {
        rect m1 [expr {$x + $s * 0.105}] $low [expr {$x + $s * 0.5}] $high
        rect m1 [expr {$x + $s * 0.3}] $vin_y [expr {$x + $s * 0.5}] $high
    } else {
        rect m1   [expr {$x + $s * 0.09}] $low [expr {$x + $s * 0.35}] $high
        rect via1 [expr {$x + $s * 0.09}] [expr {$row_y + 0.025}] \
                  [expr {$x + $s * 0.35}] [expr {$row_y + 0.285}]
    }
}

proc gate {x phase} {
    global row_y
    set y [dict get $::rails $phase]
    rect m1   [expr {$x - 0.085}] [expr {$y - 0.16}] [expr {$x + 0.085}] [expr {$row_y - 0.3}]
    rect m1   [expr {$x - 0.13}]  [expr {$y - 0.16}] [expr {$x + 0.13}]  [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}]  [expr {$y - 0.13}] [expr {$x + 0.13}]  [expr {$y + 0.13}]
}

foreach {name slot left right phase} $devices {
    set x [slot_x $slot]
    place $nfet $name $x $row_y
    terminal $x left $left
    terminal $x right $right
    gate $x $phase
}

# met2 track: X, CTOP, X
set track_low  [expr {$row_y - 0.005}]
set track_high [expr {$row_y + 0.315}]
rect m2 [expr {$x_left - 0.2}] $track_low [expr {[slot_x 0] - 0.09}] $track_high
rect m2 [expr {[slot_x 0] + 0.09}] $track_low [expr {[slot_x 5] - 0.09}] $track_high
rect m2 [expr {[slot_x 5] + 0.09}] $track_low [expr {$x_right + 0.2}] $track_high

# VIN
rect m1 [expr {[slot_x 1] - 0.5}] $vin_y [expr {[slot_x 4] + 0.5}] [expr {$vin_y + 0.3}]
rect m1 [expr {[slot_x 1] - 0.5}] 0.0 [expr {[slot_x 1] - 0.3}] $vin_y

# ----------------------------------------------------------------------------
# Body ties
# ----------------------------------------------------------------------------
# One ptap ring around the row. Contacts stop 0.31 short of the corners, as
# in the generator's own guard ring.

set ring_left   [expr {[slot_x 0] - 0.79}]
set ring_right  [expr {[slot_x 6] + 0.79}]
set ring_bottom [expr {$row_y - 0.84}]
set ring_top    [expr {$row_y + 0.84}]

foreach layer {psubdiff li} {
    rect $layer [expr {$ring_left - 0.085}] [expr {$ring_bottom - 0.085}] \
                [expr {$ring_right + 0.085}] [expr {$ring_bottom + 0.085}]
    rect $layer [expr {$ring_left - 0.085}] [expr {$ring_top - 0.085}] \
                [expr {$ring_right + 0.085}] [expr {$ring_top + 0.085}]
    rect $layer [expr {$ring_left - 0.085}] [expr {$ring_bottom - 0.085}] \
                [expr {$ring_left + 0.085}] [expr {$ring_top + 0.085}]
    rect $layer [expr {$ring_right - 0.085}] [expr {$ring_bottom - 0.085}] \
                [expr {$ring_right + 0.085}] [expr {$ring_top + 0.085}]
}
foreach y [list $ring_bottom $ring_top] {
    rect psubdiffcont [expr {$ring_left + 0.395}] [expr {$y - 0.085}] \
                      [expr {$ring_right - 0.395}] [expr {$y + 0.085}]
}
foreach x [list $ring_left $ring_right] {
    rect psubdiffcont [expr {$x - 0.085}] [expr {$ring_bottom + 0.395}] \
                      [expr {$x + 0.085}] [expr {$ring_top - 0.395}]
}

# down to the pin
set x $ring_right
set y $ring_bottom
rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
rect m1   [expr {$x - 0.19}]  0.0                 [expr {$x + 0.21}]  [expr {$y + 0.145}]

# up to the bottom plates
set x $ring_left
set y $ring_top
rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
rect m1   [expr {$x - 0.2}]   [expr {$y - 0.145}] [expr {$x + 0.2}]   [expr {$y + 0.4}]
rect via1 [expr {$x - 0.13}]  [expr {$y + 0.1}]   [expr {$x + 0.13}]  [expr {$y + 0.36}]
rect m2   [expr {$x - 0.2}]   [expr {$y + 0.05}]  [expr {$x + 0.2}]   [expr {$y + 0.8}]
rect via2 [expr {$x - 0.14}]  [expr {$y + 0.45}]  [expr {$x + 0.14}]  [expr {$y + 0.73}]
rect m3   [expr {$x - 0.25}]  [expr {$y + 0.42}]  [expr {$x + 0.25}]  [expr {[unit_y 0] - $m3_half_y + 0.3}]

# ----------------------------------------------------------------------------
# Phase rails and pins
# ----------------------------------------------------------------------------

set pin_x [expr {$ring_right + 0.55}]
foreach {phase y} $rails {
    rect m2   [expr {[slot_x 0] - 0.2}] [expr {$y - 0.15}] [expr {$pin_x + 0.2}] [expr {$y + 0.15}]
    rect via1 [expr {$pin_x - 0.13}] [expr {$y - 0.13}] [expr {$pin_x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$pin_x - 0.13}] 0.0 [expr {$pin_x + 0.13}] [expr {$y + 0.16}]
    set pin($phase) $pin_x
    set pin_x [expr {$pin_x + 1.2}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}

pin VIN m1 [expr {[slot_x 1] - 0.5}] 0.0 [expr {[slot_x 1] - 0.3}] 0.3 1
pin X   m4 [expr {$channel_x - 0.25}] [expr {$top_edge - 0.5}] \
           [expr {$channel_x + 0.25}] $top_edge 2
set index 3
foreach phase {PHI1 PHI1B PHI2 PHI2B} {
    pin $phase m1 [expr {$pin($phase) - 0.13}] 0.0 [expr {$pin($phase) + 0.13}] 0.3 $index
    incr index
}
pin VSS m1 [expr {$ring_right - 0.19}] 0.0 [expr {$ring_right + 0.21}] 0.3 7

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force $mim $nfet kemscfilter_core
gds write kemscfilter_core
quit -noprompt
