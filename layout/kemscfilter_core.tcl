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

set row_y       5.655
set gate_pitch  0.44
set pad_drop    0.485

# The eight switches and dummies form one chain on a single diffusion strip,
# so neighbours share their source and drain. Region k lies between gates
# k - 1 and k.

# device  gate  phase
set devices {
    XMS1_1  0     PHI1
    XMD1    1     PHI1B
    XMS2_1  2     PHI2
    XMD2X   3     PHI2B
    XMS2_0  4     PHI2
    XMD2C   5     PHI2B
    XMS1_0  6     PHI1
    XMD1V   7     PHI1B
}
set regions {VIN CTOP CTOP X X CTOP CTOP VIN VIN}

# rail  y
set rails {
    PHI1  2.85
    PHI1B 2.35
    PHI2  1.85
    PHI2B 1.35
}
set vin_y 0.45
set shield_y 3.5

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
proc gate_x {gate} { expr {$::chain_x + ($gate - 3) * $::gate_pitch} }
proc region_x {k}  { expr {$::chain_x + ($k - 3.5) * $::gate_pitch} }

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

proc cut {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase m3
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

# met2 to met4, centred on the met2 pad at (x, y)
proc stack {x y} {
    rect m2   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.25}] [expr {$y - 0.2}]  [expr {$x + 0.25}] [expr {$y + 0.75}]
    rect via3 [expr {$x - 0.16}] [expr {$y + 0.37}] [expr {$x + 0.16}] [expr {$y + 0.69}]
    rect m4   [expr {$x - 0.2}]  [expr {$y + 0.32}] [expr {$x + 0.2}]  [expr {$y + 0.74}]
}

set channel_x  [expr {[unit_x 4] + $pitch_x / 2.0}]
set chain_x    [expr {$channel_x - 2 * $gate_pitch}]
set x_drop     [expr {$channel_x - 1.6}]
set ctop_y     [expr {$row_y + 0.85}]
set top_edge   [expr {[unit_y [expr {$rows - 1}]] + $m3_half_y}]
set gap_left   [expr {[unit_x 4] + $m3_half_x}]
set gap_right  [expr {[unit_x 5] - $m3_half_x}]

# ----------------------------------------------------------------------------
# Generator cells
# ----------------------------------------------------------------------------
# The top plate is contacted by one narrow via3 strip across the middle of
# the unit (ccov 3). With the full via3 field, Magic counts about 9.5 fF from
# the met4 over the plate to the bottom plate of every unit, and on C1 that
# would take the whole CTOP budget.
#
# The switches carry no gate contacts of their own. At a 0.44 um gate pitch
# two poly pads in one row would be too close, so the contacts are drawn
# below in two staggered rows.

set mim  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
              w 10 l 10 ccov 3]
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 0.42 l 0.15 nf 1 m 1 guard 0 topc 0 botc 0]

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

# Met3 is kept out of the column gaps under CTOP and X, where it would add
# to their load. The plates stay joined through the units themselves and
# through the gap between rows 3 and 4 of the CTOP column.
cut $gap_left [expr {[unit_y 0] - $m3_half_y}] $gap_right [expr {[unit_y 3] + 1.5}]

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
        set x1 [expr {[unit_x $col] + $strip_half}]
        set x2 [expr {[unit_x $next] - $strip_half}]
        set y  [unit_y $row]
        line $row $x1 $x2
        cut [expr {[unit_x $col] + $m3_half_x}] [expr {$y - 2.5}] \
            [expr {[unit_x $next] - $m3_half_x}] [expr {$y + 1.0}]
    }
}

# columns at both sides
foreach col {1 7} {
    set x [expr {[unit_x $col] + $pitch_x / 2.0}]
    set y1 [expr {[unit_y 1] + $strip_low}]
    set y2 [expr {[unit_y 4] + $strip_high}]
    rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    cut [expr {$x - 1.75}] [expr {$y1 - 1.6}] [expr {$x + 1.75}] [expr {$y2 + 1.6}]
}

# exit at the top edge
set y1 [expr {[unit_y 4] + $strip_low}]
rect m4 [expr {$channel_x - 0.25}] $y1 [expr {$channel_x + 0.25}] $top_edge
cut [expr {$channel_x - 1.75}] [expr {$y1 - 1.6}] [expr {$channel_x + 1.75}] $top_edge

# drop to the switch row along the CTOP gap, onto unit (1, 4)
set y2 [expr {[unit_y 1] + $strip_high}]
rect m4 [expr {$x_drop - 0.15}] [expr {$row_y + 1.25}] [expr {$x_drop + 0.15}] $y2
line 1 [expr {[unit_x 4] + $strip_half}] [expr {$x_drop + 0.15}]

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

stack $channel_x $ctop_y
rect m4 [expr {$channel_x - 0.15}] [expr {$ctop_y + 0.32}] \
        [expr {$channel_x + 0.15}] [expr {[unit_y 3] + $strip_high}]

# ----------------------------------------------------------------------------
# Switch chain
# ----------------------------------------------------------------------------
# Diffusion from row_y - 0.21 to row_y + 0.21. CTOP and X leave north, VIN
# and the gates leave south, so a phase line meets CTOP or X only at its own
# gate.

# gate contact, upper or lower row, and its line down to the rail
proc gate {x level phase} {
    global row_y pad_drop
    set top [expr {$row_y - $pad_drop - $level * 0.54}]
    rect poly [expr {$x - 0.075}] $top [expr {$x + 0.075}] [expr {$row_y - 0.3}]
    rect poly     [expr {$x - 0.135}] [expr {$top - 0.33}]  [expr {$x + 0.135}] $top
    rect polycont [expr {$x - 0.085}] [expr {$top - 0.25}]  [expr {$x + 0.085}] [expr {$top - 0.08}]
    rect li       [expr {$x - 0.165}] [expr {$top - 0.25}]  [expr {$x + 0.165}] [expr {$top - 0.08}]
    rect mcon     [expr {$x - 0.085}] [expr {$top - 0.25}]  [expr {$x + 0.085}] [expr {$top - 0.08}]
    rect m1       [expr {$x - 0.115}] [expr {$top - 0.31}]  [expr {$x + 0.115}] [expr {$top - 0.02}]

    set y [dict get $::rails $phase]
    rect m1   [expr {$x - 0.085}] [expr {$y - 0.16}] [expr {$x + 0.085}] [expr {$top - 0.1}]
    rect m1   [expr {$x - 0.13}]  [expr {$y - 0.16}] [expr {$x + 0.13}]  [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}]  [expr {$y - 0.13}] [expr {$x + 0.13}]  [expr {$y + 0.13}]
}

foreach {name index phase} $devices {
    set x [gate_x $index]
    place $nfet $name $x $row_y
    gate $x [expr {1 - $index % 2}] $phase
}

# neighbouring regions on one net, joined over the gate between them
set low  [expr {$row_y + 0.21}]
set high [expr {$row_y + 0.5}]
for {set k 1} {$k < 6} {incr k} {
    set net [lindex $regions $k]
    if {$net ne [lindex $regions [expr {$k + 1}]]} continue
    rect m1 [expr {[region_x $k] - 0.115}] $low [expr {[region_x [expr {$k + 1}]] + 0.115}] $high
    if {$net eq "CTOP"} {
        set x [gate_x $k]
        rect via1 [expr {$x - 0.13}] [expr {$low + 0.015}] [expr {$x + 0.13}] [expr {$high - 0.015}]
        rect m2   [expr {$x - 0.15}] [expr {$low - 0.015}] [expr {$x + 0.15}] [expr {$ctop_y + 0.15}]
    }
}

# CTOP over the X pair
rect m2 [expr {[gate_x 1] - 0.15}] [expr {$ctop_y - 0.15}] \
        [expr {[gate_x 5] + 0.15}] [expr {$ctop_y + 0.15}]

# X under CTOP, up to met4 and west to the drop
set x [gate_x 3]
set y [expr {$row_y + 1.46}]
rect m1   [expr {$x - 0.13}] [expr {$high - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.16}]
rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}]   [expr {$x + 0.13}] [expr {$y + 0.13}]
rect m2   [expr {$x - 0.2}]  [expr {$y - 0.19}]   [expr {$x + 0.2}]  [expr {$y + 0.19}]
rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}]   [expr {$x + 0.14}] [expr {$y + 0.14}]
rect m3   [expr {$x - 0.25}] [expr {$y - 0.25}]   [expr {$x + 0.25}] [expr {$y + 0.25}]
rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}]   [expr {$x + 0.16}] [expr {$y + 0.16}]
rect m4   [expr {$x_drop - 0.15}] [expr {$y - 0.21}] [expr {$x + 0.2}] [expr {$y + 0.21}]

# VIN at both ends of the chain
set x_vin_left  [expr {[gate_x 0] - 1.3}]
set x_vin_right [expr {[gate_x 7] + 1.3}]
foreach {x end} [list $x_vin_left [expr {[region_x 0] + 0.115}] $x_vin_right [expr {[region_x 7] - 0.115}]] {
    set s [expr {$x < $end ? 1 : -1}]
    rect m1 $x [expr {$row_y - 0.21}] $end [expr {$row_y + 0.21}]
    rect m1 $x $vin_y [expr {$x + $s * 0.2}] [expr {$row_y + 0.21}]
}
rect m1 $x_vin_left $vin_y $x_vin_right [expr {$vin_y + 0.3}]
rect m1 $x_vin_left 0.0 [expr {$x_vin_left + 0.2}] $vin_y

# ----------------------------------------------------------------------------
# Body ties
# ----------------------------------------------------------------------------
# One ptap ring around the chain. Contacts stop 0.31 short of the corners,
# as in the generator's own guard ring. The ring reaches further east to
# leave room for the VSS line beside the VIN line.

set ring_left   [expr {[gate_x 0] - 0.79}]
set ring_right  [expr {[gate_x 7] + 1.9}]
set ring_bottom [expr {$row_y - $pad_drop - 1.215}]
set ring_top    [expr {$row_y + 0.685}]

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

# The rails couple to the CTOP pads of the chain across the ring. A met2
# line on VSS between them takes that coupling to ground, and it is the
# PHI1 share that the dummies cannot cancel.
set y $shield_y
rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
rect m2   [expr {[gate_x 0] - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]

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
    rect m2   [expr {[gate_x 0] - 0.2}] [expr {$y - 0.15}] [expr {$pin_x + 0.2}] [expr {$y + 0.15}]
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

pin VIN m1 $x_vin_left 0.0 [expr {$x_vin_left + 0.2}] 0.3 1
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
