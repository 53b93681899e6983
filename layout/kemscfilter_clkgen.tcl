# ============================================================================
# kemscfilter_clkgen.tcl  device row and channel of the clock generator
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Lengths in um. One row of devices sits on two met2 rails (VSS at the
# bottom edge, VDD above it), and a channel of met2 tracks runs above the
# row. Every terminal reaches its track by a met1 line straight up, so no
# two lines share an x. The 0.15 um devices are turned so that their source
# and drain face the rails and the channel, with the gate contact beside
# them. The long delay devices lie flat.
#
# The wake RC stands west of the row on the same rails: the resistor
# segments in one array, then the gate-oxide capacitor with its gate
# contact on top. Both ends of the resistor chain rise from bottom pads to
# their tracks, and the capacitor's gate comes down to its own. Those
# tracks run west over the block.
#
# The power-on hold follows the wake RC: its gate-oxide capacitor, then
# one n-well holding the two long charge pfets upright and the hold pfet
# at their foot, with an n-tap strip up its east side.

set vss_y      {0.0 0.5}
set vdd_y      {0.8 1.3}
set ptap_y     0.25
set ntap_y     1.05
set row_y      2.1
set well_low   0.72
set well_high  [expr {$row_y + 0.75}]
set track_y0   3.25
set track_pitch 0.55
set tracks     7
set top_edge   [expr {$track_y0 + ($tracks - 1) * $track_pitch + 0.5}]
set margin     0.4
set gap        0.4
set stack_step 1.8

# wake RC: bottom of the block, resistor pitch and segment count, the gaps
# around the capacitor
set rc_y       1.8
set rc_pitch   0.83
set rc_count   26
set rc_gap     1.5

# power-on hold: gap from the capacitor's tap strip to the n-well, pitch
# of the upright pfets, the hold pfet's centre above the rails
set por_gap    1.0
set por_pitch  1.8
set por_hold_y 2.5

# bottom of the gate contact strip of the flat devices, above the row
set gate_contact_y {nl 0.37 nw 0.51 pl 0.415}

# kind  cell  orient  y offset  left  right  well left  well right
#       gate x  drain x  source x
set kinds {
    nn  {nfet_s 270 0.0   -0.495 0.495  0     0      -0.33  0.155  0.155}
    pn  {pfet_b 90  0.0   -0.725 0.73   -0.74 0.91   -0.56  0.18   0.18}
    pm  {pfet_t 90  0.0   -0.73  0.725  -0.91 0.74   0.56   -0.18  -0.18}
    nl  {nfet_l 0   0.155 -2.79  2.91   0     0      0.0    2.78   -2.645}
    nw  {nfet_w 0   0.155 -2.79  2.91   0     0      0.0    2.78   -2.645}
    pl  {pfet_l 0   0.18  -1.14  1.26   -1.32 1.32   0.0    1.13   -0.995}
}

# Devices in row order, P devices grouped under shared wells. A stack pair
# (pm after pn) shares one net through a met1 step between the two, the top
# pad of the first to the bottom pad of the second.

# device  kind  gate        drain (up)    source (down)
set devices {
    XMPENB  pn  EN          ENB           VDD
    XMNENB  nn  EN          ENB           VSS
    XMPRST  pn  EN          WAKE          VDD
    XMPWKE  pn  ENB         -             VDD
    XMPWKW  pm  WAKE        READY         -
    XMNWKW  nn  WAKE        READY         VSS
    XMNWKE  nn  ENB         READY         VSS
    XMPWT   pn  READY       WAITING       VDD
    XMNWT   nn  READY       WAITING       VSS
    XMPARC  pn  CLKI        -             VDD
    XMPARW  pm  WAITING     ARM           -
    XMNARC  nn  CLKI        ARM           VSS
    XMNARW  nn  WAITING     ARM           VSS
    XMPABS  pn  ARM         -             VDD
    XMPABQ  pm  ARMED       ARMED_B       -
    XMNABS  nn  ARM         ARMED_B       VSS
    XMNABQ  nn  ARMED       ARMED_B       VSS
    XMPADW  pn  WAITING     -             VDD
    XMPADB  pm  ARMED_B     ARMED         -
    XMNADW  nn  WAITING     ARMED         VSS
    XMNADB  nn  ARMED_B     ARMED         VSS
    XMPRLC  pn  CLKB        -             VDD
    XMPRLA  pm  ARMED_B     RELEASE       -
    XMNRLC  nn  CLKB        RELEASE       VSS
    XMNRLA  nn  ARMED_B     RELEASE       VSS
    XMPASR  pn  RELEASE     -             VDD
    XMPASA  pm  AWAKE       ASLEEP        -
    XMNASR  nn  RELEASE     ASLEEP        VSS
    XMNASA  nn  AWAKE       ASLEEP        VSS
    XMPAWW  pn  WAITING     -             VDD
    XMPAWS  pm  ASLEEP      AWAKE         -
    XMNAWW  nn  WAITING     AWAKE         VSS
    XMNAWS  nn  ASLEEP      AWAKE         VSS
    XMPRNT  pn  TM          -             VDD
    XMPRNA  pm  ASLEEP      RUN           -
    XMNRNT  nn  TM          RUN           VSS
    XMNRNA  nn  ASLEEP      RUN           VSS
    XMPHD   pn  RUN         HOLD          VDD
    XMNHD   nn  RUN         HOLD          VSS
    XMPCGE  pn  ENB         -             VDD
    XMPCGC  pm  CLK         CLKB          -
    XMNCGC  nn  CLK         CLKB          VSS
    XMNCGE  nn  ENB         CLKB          VSS
    XMPIN   pn  CLKB        CLKI          VDD
    XMNIN   nn  CLKB        CLKI          VSS
    XMN1NC  nn  CLKB        NOR1          VSS
    XMN1NF  nn  PHI2        NOR1          VSS
    XMP1NC  pn  CLKB        -             VDD
    XMP1NF  pm  PHI2        NOR1          -
    XMP1D1  pl  NOR1        DELAY1_MID    VDD
    XMN1D1  nw  NOR1        DELAY1_MID    VSS
    XMN1D2  nl  DELAY1_MID  DELAY1        VSS
    XMP1D2  pl  DELAY1_MID  DELAY1        VDD
    XMP1GT  pn  HOLD        -             VDD
    XMP1GD  pm  DELAY1      DRIVE1        -
    XMP1DR  pn  DRIVE1      PHI1          VDD
    XMN1GD  nn  DELAY1      DRIVE1        VSS
    XMN1GT  nn  HOLD        DRIVE1        VSS
    XMN1DR  nn  DRIVE1      PHI1          VSS
    XMN1CP  nn  PHI1        PHI1B         VSS
    XMP1CP  pn  PHI1        PHI1B         VDD
    XMP2NC  pn  CLKI        -             VDD
    XMP2NF  pm  PHI1        NOR2          -
    XMP2D1  pl  NOR2        DELAY2_MID    VDD
    XMN2NC  nn  CLKI        NOR2          VSS
    XMN2NF  nn  PHI1        NOR2          VSS
    XMN2D1  nw  NOR2        DELAY2_MID    VSS
    XMN2D2  nl  DELAY2_MID  DELAY2        VSS
    XMP2D2  pl  DELAY2_MID  DELAY2        VDD
    XMP2GT  pn  HOLD        -             VDD
    XMP2GD  pm  DELAY2      DRIVE2        -
    XMP2DR  pn  DRIVE2      PHI2          VDD
    XMP2CP  pn  PHI2        PHI2B         VDD
    XMN2GD  nn  DELAY2      DRIVE2        VSS
    XMN2GT  nn  HOLD        DRIVE2        VSS
    XMN2DR  nn  DRIVE2      PHI2          VSS
    XMN2CP  nn  PHI2        PHI2B         VSS
}

# Nets that follow each other along the row take turns on tracks 0 and 1.
# net  track
set track {
    EN          0
    READY       0
    ARM         0
    CLKB        0
    DELAY1_MID  0
    DRIVE1      0
    NOR2        0
    DELAY2      0
    WAKE        1
    WAITING     1
    RUN         1
    CLK         1
    NOR1        1
    DELAY1      1
    PHI1B       1
    DELAY2_MID  1
    DRIVE2      1
    ENB         2
    POR         3
    PHI1        2
    PHI2B       2
    ARMED       3
    RELEASE     3
    TM          3
    HOLD        3
    CLKI        4
    ARMED_B     5
    ASLEEP      5
    PHI2        5
    AWAKE       6
}

# Each output pin continues one drain line to the top edge, each input pin
# one gate line to the bottom edge.
set top_pins    {PHI1 XMN1DR PHI1B XMP1CP PHI2 XMN2DR PHI2B XMN2CP}
set bottom_pins {CLK XMNCGC TM XMNRNT EN XMNENB}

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

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# met1 line of 0.26 um at x from y1 to y2
proc line {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# via1 at (x, y), with met1 and met2 carried 0.03 um past it along y
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# tap contact at (x, y) onto the li strip below
proc tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc track_y {net} {
    expr {$::track_y0 + [dict get $::track $net] * $::track_pitch}
}

proc rail_y {net} {
    if {$net eq "VDD"} { return $::ntap_y }
    return $::ptap_y
}

# ----------------------------------------------------------------------------
# Generator cells
# ----------------------------------------------------------------------------
# The 0.15 um devices carry their gate contact at the end away from the
# channel side once turned, pfet_b and pfet_t on opposite ends for the
# stack pairs.

set cell(nfet_s) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                      w 0.42 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0]
set cell(pfet_b) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                      w 0.84 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1]
set cell(pfet_t) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                      w 0.84 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0]
set cell(nfet_l) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                      w 0.42 l 5 nf 1 m 1 guard 0 topc 1 botc 0]
set cell(nfet_w) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                      w 0.7 l 5 nf 1 m 1 guard 0 topc 1 botc 0]
set cell(pfet_l) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                      w 0.42 l 1.7 nf 1 m 1 guard 0 topc 1 botc 0]
set cell(wake_r) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                      w 0.35 l 20 nx $rc_count guard 0]
set cell(wake_c) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                      w 22 l 20 nf 1 m 1 guard 0 topc 1 botc 0]
set cell(por_c)  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                      w 22 l 10 nf 1 m 1 guard 0 topc 1 botc 0]
set cell(por_p)  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                      w 0.42 l 20 nf 1 m 1 guard 0 topc 1 botc 0]
set cell(por_h)  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
                      w 1.68 l 1 nf 1 m 1 guard 0 topc 1 botc 0]

cellname create kemscfilter_clkgen
load kemscfilter_clkgen

# ----------------------------------------------------------------------------
# Wake RC
# ----------------------------------------------------------------------------
# Generator cells are centred on their origin: the resistor array is
# 24.16 um tall with 2.1 um contact pads at each end of a segment, the
# capacitor 20.58 x 22.57 um with its source and drain columns 10.145 um
# either side of the centre.

set rc_width  [expr {($rc_count - 1) * $rc_pitch + 0.35}]
set r_x       [expr {$margin + $rc_width / 2}]
set r_y       [expr {$rc_y + 12.08}]
place $cell(wake_r) XRW $r_x $r_y

set c_x       [expr {$margin + $rc_width + $rc_gap + 10.29}]
set c_y       [expr {$rc_y + 11.285}]
place $cell(wake_c) XMCW $c_x $c_y

# ----------------------------------------------------------------------------
# Power-on hold
# ----------------------------------------------------------------------------
# The capacitor is the wake capacitor's generator at L = 10, its columns
# 5.145 um either side of the centre. Turned upright, a charge pfet has its
# drain and source pads 10.145 um above and below its centre and its gate
# strip 0.35 um east of it. The hold pfet is turned the same way, so its
# drain and source are bars above and below it and its gate contact lies
# 0.98 um east.

set cp_x      [expr {$c_x + 10.29 + $rc_gap + 5.29}]
place $cell(por_c) XMCPO $cp_x $c_y

set well_x0   [expr {$cp_x + 5.76 + $por_gap}]
set pa_x      [expr {$well_x0 + 1.0}]
set pb_x      [expr {$pa_x + $por_pitch}]
set ph_x      [expr {$pb_x + 2.4}]
set ntap_x    [expr {$ph_x + 1.66}]
set well_x1   [expr {$ntap_x + 0.4}]
set por_top   [expr {$c_y + 10.77}]
place $cell(por_p) XMPPOA $pa_x $c_y 90
place $cell(por_p) XMPPOB $pb_x $c_y 90
place $cell(por_h) XMPPOH $ph_x $por_hold_y 90

set row_start [expr {$well_x1 + 1.4}]

# ----------------------------------------------------------------------------
# Device row
# ----------------------------------------------------------------------------

set x ""
set previous ""
set wells {}
foreach {name kind gate drain source} $devices {
    lassign [dict get $kinds $kind] generator orient dy left right well_left well_right
    set is_p [string match p* $kind]

    if {$x eq ""} {
        set x [expr {$row_start - $left}]
    } elseif {$kind eq "pm"} {
        set x [expr {$x + $stack_step}]
    } else {
        lassign [dict get $kinds $previous] - - - - prev_right - prev_well_right
        set was_p [string match p* $previous]
        if {$was_p && !$is_p} {
            set x [expr {$x + $prev_well_right + $gap - $left}]
        } elseif {!$was_p && $is_p} {
            set x [expr {$x + $prev_right + $gap - $well_left}]
        } else {
            set x [expr {$x + $prev_right + $gap - $left}]
        }
    }
    place $cell($generator) $name $x [expr {$row_y + $dy}] $orient
    set at($name) $x
    set kind_of($name) $kind

    # shared wells of neighbouring P devices
    if {$is_p} {
        set low  [expr {$x + $well_left}]
        set high [expr {$x + $well_right}]
        if {[llength $wells] && [string match p* $previous]} {
            lset wells end 1 $high
        } else {
            lappend wells [list $low $high]
        }
    }
    set previous $kind
}
set right_edge [expr {$x + [lindex [dict get $kinds $previous] 4] + $margin}]

# ----------------------------------------------------------------------------
# Rails, wells and taps
# ----------------------------------------------------------------------------

rect m2 0 [lindex $vss_y 0] $right_edge [lindex $vss_y 1]
rect m2 0 [lindex $vdd_y 0] $right_edge [lindex $vdd_y 1]

foreach layer {psubdiff li} {
    rect $layer 0.2 [expr {$ptap_y - 0.085}] [expr {$right_edge - 0.2}] [expr {$ptap_y + 0.085}]
}
rect psubdiffcont 0.4 [expr {$ptap_y - 0.085}] [expr {$right_edge - 0.4}] [expr {$ptap_y + 0.085}]

foreach well $wells {
    lassign $well low high
    rect nwell $low $well_low $high $well_high
    foreach layer {nsubdiff li} {
        rect $layer [expr {$low + 0.25}] [expr {$ntap_y - 0.085}] \
                    [expr {$high - 0.25}] [expr {$ntap_y + 0.085}]
    }
    rect nsubdiffcont [expr {$low + 0.45}] [expr {$ntap_y - 0.085}] \
                      [expr {$high - 0.45}] [expr {$ntap_y + 0.085}]
}

# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------
# Gate lines of the turned devices start at the contact beside the gate,
# those of the flat devices at the contact above it. A source on a rail
# goes down to a via and a tap contact, and one on the VSS rail passes
# under the VDD rail.

set bottom_pin [dict create {*}[lreverse $bottom_pins]]
set top_pin    [dict create {*}[lreverse $top_pins]]
set reach [dict create]

proc reach {net x} {
    dict lappend ::reach $net $x
}

foreach {name kind gate drain source} $devices {
    lassign [dict get $kinds $kind] - - - - - - - gate_x drain_x source_x
    set x $at($name)
    set flat [dict exists $gate_contact_y $kind]

    # gate
    set gx [expr {$x + $gate_x}]
    if {$flat} {
        set g_low [expr {$row_y + [dict get $gate_contact_y $kind]}]
    } else {
        set g_low [expr {$row_y - 0.145}]
    }
    if {$gate eq "VSS" || $gate eq "VDD"} {
        line $gx [rail_y $gate] [expr {$g_low + 0.23}]
        via $gx [rail_y $gate]
    } else {
        set y [track_y $gate]
        if {[dict exists $bottom_pin $name]} { set g_low 0.0 }
        line $gx $g_low [expr {$y + 0.16}]
        via $gx $y
        reach $gate $gx
    }

    # drain
    set dx [expr {$x + $drain_x}]
    set d_low [expr {$row_y + ($flat ? -0.21 : 0.105)}]
    if {$drain ne "-"} {
        set y [track_y $drain]
        set d_high [expr {$y + 0.16}]
        if {[dict exists $top_pin $name]} { set d_high $top_edge }
        line $dx $d_low $d_high
        via $dx $y
        reach $drain $dx
    }

    # source
    set sx [expr {$x + $source_x}]
    set s_high [expr {$row_y + ($flat ? 0.21 : -0.105)}]
    if {$source ne "-"} {
        set y [rail_y $source]
        line $sx [expr {$y - 0.16}] $s_high
        via $sx $y
        tap $sx $y
    }
}

# stack pairs: top pad of the first to the bottom pad of the second
foreach {name kind gate drain source} $devices {
    if {$kind ne "pm"} continue
    set x2 $at($name)
    set x1 [expr {$x2 - $stack_step}]
    rect m1 [expr {$x1 + 0.5}]  [expr {$row_y + 0.105}] [expr {$x1 + 1.04}] [expr {$row_y + 0.335}]
    rect m1 [expr {$x1 + 0.76}] [expr {$row_y - 0.335}] [expr {$x1 + 1.04}] [expr {$row_y + 0.335}]
    rect m1 [expr {$x1 + 0.76}] [expr {$row_y - 0.335}] [expr {$x2 - 0.5}]  [expr {$row_y - 0.105}]
}

# ----------------------------------------------------------------------------
# Wake RC wiring
# ----------------------------------------------------------------------------
# The segments are joined in turns at the top and the bottom, so both ends
# of the chain (ENB on the first, WAKE on the last) are bottom pads.

proc segment_x {i} {
    expr {$::r_x + ($i - ($::rc_count - 1) / 2.0) * $::rc_pitch}
}

set pad_low  [expr {$r_y - 12.05}]
set pad_high [expr {$r_y + 12.05}]
for {set i 0} {$i < $rc_count - 1} {incr i} {
    set x1 [expr {[segment_x $i] - 0.125}]
    set x2 [expr {[segment_x [expr {$i + 1}]] + 0.125}]
    if {$i % 2 == 0} {
        rect m1 $x1 [expr {$pad_high - 0.5}] $x2 $pad_high
    } else {
        rect m1 $x1 $pad_low $x2 [expr {$pad_low + 0.5}]
    }
}

foreach {net i} [list ENB 0 WAKE [expr {$rc_count - 1}]] {
    set x [segment_x $i]
    set y [track_y $net]
    line $x $pad_low [expr {$y + 0.16}]
    via $x $y
    reach $net $x
}

# capacitor gate down to WAKE, source and drain columns down to VSS
set y [track_y WAKE]
line $c_x [expr {$y - 0.16}] [expr {$c_y + 11.235}]
via $c_x $y
reach WAKE $c_x

# A tap strip beside each column keeps a capacitor's diffusion within
# 15 um of a substrate tap (LU.2), which the rail's strip alone does not.
proc oxide_cap_columns {x column} {
    set tap_low  [expr {$::c_y - 11.155}]
    set tap_high [expr {$::c_y + 10.845}]
    foreach side {-1 1} {
        set xc [expr {$x + $side * $column}]
        line $xc [expr {$::ptap_y - 0.16}] [expr {$::c_y - 10.855}]
        via $xc $::ptap_y
        tap $xc $::ptap_y

        set xt [expr {$x + $side * ($column + 0.53)}]
        foreach layer {psubdiff li} {
            rect $layer [expr {$xt - 0.085}] $tap_low [expr {$xt + 0.085}] $tap_high
        }
        rect psubdiffcont [expr {$xt - 0.085}] [expr {$tap_low + 0.2}] [expr {$xt + 0.085}] [expr {$tap_high - 0.2}]
        rect mcon [expr {$xt - 0.085}] [expr {$tap_low + 0.2}] [expr {$xt + 0.085}] [expr {$tap_high - 0.2}]
        rect m1 [expr {$x + $side * ($column - 0.115)}] $tap_low [expr {$xt + $side * 0.115}] $tap_high
    }
}
oxide_cap_columns $c_x 10.145

# ----------------------------------------------------------------------------
# Power-on hold wiring
# ----------------------------------------------------------------------------

# capacitor gate down to POR
oxide_cap_columns $cp_x 5.145
set y [track_y POR]
line $cp_x [expr {$y - 0.16}] [expr {$c_y + 11.235}]
via $cp_x $y
reach POR $cp_x

# charge pfets: gates to VSS, VDD into the foot of the first, the heads
# joined, POR out of the foot of the second
set pad_low  [expr {$c_y - 10.145}]
set pad_high [expr {$c_y + 10.145}]
foreach x [list $pa_x $pb_x] {
    set xg [expr {$x + 0.35}]
    line $xg [expr {$ptap_y - 0.16}] [expr {$c_y - 9.75}]
    via $xg $ptap_y
    tap $xg $ptap_y
    line [expr {$x - 0.18}] $pad_high [expr {$pad_high + 0.75}]
}
rect m1 [expr {$pa_x - 0.31}] [expr {$pad_high + 0.45}] [expr {$pb_x - 0.05}] [expr {$pad_high + 0.75}]

set x [expr {$pa_x - 0.18}]
line $x [expr {$ntap_y - 0.16}] $pad_low
via $x $ntap_y
tap $x $ntap_y

set x [expr {$pb_x - 0.18}]
line $x $pad_low [expr {[track_y POR] + 0.16}]
via $x [track_y POR]
reach POR $x

# hold pfet: source bar to VDD, drain bar to WAKE, gate to POR
set x [expr {$ph_x - 0.2}]
line $x [expr {$ntap_y - 0.16}] [expr {$por_hold_y - 0.6}]
via $x $ntap_y
tap $x $ntap_y
line $x [expr {$por_hold_y + 0.6}] [expr {[track_y WAKE] + 0.16}]
via $x [track_y WAKE]
reach WAKE $x

set x [expr {$ph_x + 0.98}]
line $x [expr {$por_hold_y - 0.4}] [expr {[track_y POR] + 0.16}]
via $x [track_y POR]
reach POR $x

# n-well with its tap along the rail and up the east side
rect nwell $well_x0 $well_low $well_x1 $por_top
foreach layer {nsubdiff li} {
    rect $layer [expr {$well_x0 + 0.25}] [expr {$ntap_y - 0.085}] [expr {$well_x1 - 0.25}] [expr {$ntap_y + 0.085}]
    rect $layer [expr {$ntap_x - 0.085}] [expr {$ntap_y - 0.085}] [expr {$ntap_x + 0.085}] [expr {$por_top - 0.4}]
}
rect nsubdiffcont [expr {$well_x0 + 0.45}] [expr {$ntap_y - 0.085}] [expr {$well_x1 - 0.45}] [expr {$ntap_y + 0.085}]
rect nsubdiffcont [expr {$ntap_x - 0.085}] [expr {$ntap_y + 0.3}] [expr {$ntap_x + 0.085}] [expr {$por_top - 0.6}]

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

dict for {net xs} $reach {
    set y  [track_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}

set index 1
foreach {net name} $bottom_pins {
    set x [expr {$at($name) + [lindex [dict get $kinds $kind_of($name)] 7]}]
    pin $net m1 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] 0.3 $index
    incr index
}
foreach {net name} $top_pins {
    set x [expr {$at($name) + [lindex [dict get $kinds $kind_of($name)] 8]}]
    pin $net m1 [expr {$x - 0.13}] [expr {$top_edge - 0.3}] [expr {$x + 0.13}] $top_edge $index
    incr index
}
pin VDD m2 0.0 [lindex $vdd_y 0] 0.5 [lindex $vdd_y 1] $index
pin VSS m2 0.0 [lindex $vss_y 0] 0.5 [lindex $vss_y 1] [incr index]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

puts "kemscfilter_clkgen [format %.2f $right_edge] x [format %.2f [expr {max($top_edge, $rc_y + 24.16)}]] um"
select top cell
writeall force {*}[lmap generator [array names cell] {set cell($generator)}] kemscfilter_clkgen
gds write kemscfilter_clkgen
quit -noprompt
