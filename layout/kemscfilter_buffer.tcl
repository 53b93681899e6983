# ============================================================================
# kemscfilter_buffer.tcl  two-stage Miller follower of the output
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Lengths in um, origin at the lower left corner. From the bottom: the VDD
# rail, the PMOS row (current sources with the input pair at its centre),
# the NMOS row (mirror load under the pair, RZ and the second stage to the
# east), the VSS rail, a channel for INN, and the five Cc units on top.
# The EN inverter sits west of the NMOS row in a small VDD well fed from a
# source dummy. ENB runs on met2 under the NMOS row to MHO beside OUT's
# strap and to MHS east of M6.

set width      124.0
set centre     62.0
set pmos_y     7.0
set nmos_y     22.0
set out_y      24.5
set vdd_y      0.9
set vss_y      30.55
set tap_y      13.65
set bus_y      9.5
set inn_y      31.5
set cap_y      44.5
set cap_pitch  24.5

# The tail and output sources are one row of equal units, the tail pair
# symmetric about the input pair, with a dummy at each end.

# device  x      role
set sources {
    XDS_0  7.4   dummy
    XMO1   15.4  out
    XMO2   23.4  out
    XMO3   31.4  out
    XMO4   39.4  out
    XMT1   47.4  tail
    XMT2   76.6  tail
    XMO5   84.6  out
    XMO6   92.6  out
    XMO7   100.6 out
    XMO8   108.6 out
    XDS_1  116.6 dummy
}

# input pair ABBA, A on INN and B on INP, at a 3.5 um pitch
set pair {
    XDP_0  -8.75 dummy
    XM1_0  -5.25 inn
    XM2_0  -1.75 inp
    XM2_1  1.75  inp
    XM1_1  5.25  inn
    XDP_1  8.75  dummy
}

# mirror load ABBA under the pair, A the diode M3, at a 5.4 um pitch
set load {
    XDL_0  -13.5 dummy
    XM3_0  -8.1  diode
    XM4_0  -2.7  output
    XM4_1  2.7   output
    XM3_1  8.1   diode
    XDL_1  13.5  dummy
}

set rz_x   80.5
set m6_x   100.0

set en_y       17.64
set enb_y      16.0
set well_y     15.0
set mep_x      6.0
set men_x      11.0
set logic_y    17.0
set mho_x      26.0
set mho_y      27.0
set mhs_x      118.5
set mhs_y      19.14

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

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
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

# vertical and horizontal wires of a given width
proc vwire {layer x y1 y2 {w 0.5}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}
proc hwire {layer y x1 x2 {w 0.4}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

# Tap rail along y from x1 to x2 with met1 from x0 to x3. Contacts stop
# 0.31 short of the strip ends, as in the generator's own guard ring.
proc rail {kind y x1 x2 x0 x3 {half 0.3}} {
    foreach layer [list ${kind}diff li] {
        rect $layer [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    }
    foreach layer [list ${kind}diffcont mcon] {
        rect $layer [expr {$x1 + 0.395}] [expr {$y - 0.085}] [expr {$x2 - 0.395}] [expr {$y + 0.085}]
    }
    rect m1 $x0 [expr {$y - $half}] $x3 [expr {$y + $half}]
}

# source or drain strip run on met1 to a rail
proc tie {x y_from y_rail} {
    rect m1 [expr {$x - 0.115}] $y_from [expr {$x + 0.115}] $y_rail
}

# ----------------------------------------------------------------------------
# Generator cells
# ----------------------------------------------------------------------------
# Every pair device carries gate contacts at both ends, so the four look
# alike to their neighbours. INP is taken at the bottom and INN at the top.

set unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
              w 10 l 2 nf 3 m 1 guard 0 topc 1 botc 0]
set half [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
              w 7.5 l 2 nf 1 m 1 guard 0 topc 1 botc 1]
set sink [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
              w 15 l 4 nf 1 m 1 guard 0 topc 0 botc 1]
set gain [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
              w 10 l 1.5 nf 18 m 1 guard 0 topc 0 botc 1]
set rz   [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
              w 0.35 l 3 m 1 nx 1 guard 0]
set mim  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
              w 22 l 22]
set plog [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
              w 1 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0]
set nout [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 1 l 0.5 nf 1 m 1 guard 0 topc 0 botc 1]
set nlog [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 0.5 l 0.5 nf 1 m 1 guard 0 topc 0 botc 1]

cellname create kemscfilter_buffer
load kemscfilter_buffer

# ----------------------------------------------------------------------------
# Rails and well
# ----------------------------------------------------------------------------

rect nwell 2.8 0.3 121.2 13.0
rail nsub $vdd_y 3.2 120.8 0.0 $width
rail psub $vss_y 3.2 120.8 0.0 $width

# The load sits more than 15 um from the VSS rail (LU.2), so a short tap
# runs under it as well, fed through the load dummies.
rail psub $tap_y [expr {$centre - 16.5}] [expr {$centre + 16.5}] \
    [expr {$centre - 16.5}] [expr {$centre + 16.5}] 0.2

# ----------------------------------------------------------------------------
# Current sources
# ----------------------------------------------------------------------------
# Offsets of the unit from its origin: strips at -3.435, -1.145, 1.145 and
# 3.435 from y -5.18 to 4.82, gate pads from 5.025 to 5.255. Strips 0 and 2
# are sources.

set strip_low  [expr {$pmos_y - 5.18}]
set strip_high [expr {$pmos_y + 4.82}]
set pad_low    [expr {$pmos_y + 5.025}]
set pad_high   [expr {$pmos_y + 5.255}]

foreach {name x role} $sources {
    place $unit $name $x $pmos_y
    set strips [list [expr {$x - 3.435}] [expr {$x - 1.145}] \
                     [expr {$x + 1.145}] [expr {$x + 3.435}]]
    if {$role eq "dummy"} {
        foreach s $strips { tie $s $vdd_y [expr {$strip_low + 0.1}] }
        rect m1 [expr {$x - 3.55}] [expr {$strip_high - 0.2}] [expr {$x + 3.55}] $pad_high
        continue
    }
    foreach index {0 2} { tie [lindex $strips $index] $vdd_y [expr {$strip_low + 0.1}] }
    foreach index {1 3} { stack [lindex $strips $index] $bus_y 1 2 }
}

# VBP over every gate pad of the active units, out west on met2
rect m1 [expr {15.4 - 3.27}] $pad_low [expr {108.6 + 3.27}] $pad_high
set vbp_y [expr {($pad_low + $pad_high) / 2}]
stack 13.0 $vbp_y 1 2
hwire m2 $vbp_y 0.0 13.0

# drains
hwire m2 $bus_y [expr {15.4 - 1.145}] [expr {39.4 + 3.435}]
hwire m2 $bus_y [expr {84.6 - 1.145}] [expr {108.6 + 3.435}]
hwire m2 $bus_y [expr {47.4 - 1.145}] [expr {76.6 + 3.435}]

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# Strips at -1.145 and 1.145 from y -3.75 to 3.75, gate pads from 3.955 to
# 4.185 at both ends. The west half has its source to the west, the east
# half is mirrored, so the two INP drains face each other at the centre.

set pad_top    [expr {$pmos_y + 4.07}]
set pad_bottom [expr {$pmos_y - 4.07}]

foreach {name offset role} $pair {
    set x [expr {$centre + $offset}]
    place $half $name $x $pmos_y
    if {$role eq "dummy"} {
        rect m1 [expr {$x - 1.26}] $vdd_y [expr {$x + 1.26}] [expr {$pmos_y - 3.5}]
        continue
    }
    set side [expr {$offset < 0 ? 1 : -1}]
    set source [expr {$x - $side * 1.145}]
    set drain  [expr {$x + $side * 1.145}]
    stack $source $bus_y 1 2
    stack $drain $pmos_y 1 3
    if {$role eq "inn"} {
        rect m1 [expr {$x - 0.16}] [expr {$pmos_y + 3.91}] [expr {$x + 0.16}] [expr {$pmos_y + 4.23}]
        stack $x $pad_top 1 2
    }
}

# INP from the bottom edge on met4, joined under the two B halves
rect m1 [expr {$centre - 2.73}] [expr {$pad_bottom - 0.285}] \
        [expr {$centre + 2.73}] [expr {$pad_bottom + 0.115}]
stack $centre [expr {$pad_bottom - 0.085}] 1 4
vwire m4 $centre 0.0 [expr {$pad_bottom + 0.165}]

# INN across the top pads, up on met3
hwire m2 $pad_top [expr {$centre - 5.45}] [expr {$centre + 5.45}]
set inn_x [expr {$centre - 2.35}]
stack $inn_x $pad_top 2 3
vwire m3 $inn_x $pad_top $inn_y
stack $inn_x $inn_y 2 3
hwire m2 $inn_y $inn_x $width

# ----------------------------------------------------------------------------
# Mirror load
# ----------------------------------------------------------------------------
# Strips at -2.145 and 2.145 from y -7.345 to 7.655, gate pad from -7.735 to
# -7.505. Sources face outwards, so the two M4 drains face each other over
# the INP drains of the pair.

set load_low  [expr {$nmos_y - 7.345}]
set load_high [expr {$nmos_y + 7.655}]
set gate_low  [expr {$nmos_y - 7.735}]
set gate_high [expr {$nmos_y - 7.505}]
set stage_y   [expr {$nmos_y - 2.705}]

foreach {name offset role} $load {
    set x [expr {$centre + $offset}]
    place $sink $name $x $nmos_y
    if {$role eq "dummy"} {
        foreach s [list [expr {$x - 2.145}] [expr {$x + 2.145}]] {
            tie $s [expr {$load_high - 0.1}] $vss_y
        }
        rect m1 [expr {$x - 2.26}] $tap_y [expr {$x + 2.26}] [expr {$load_low + 0.4}]
        continue
    }
    set side [expr {$offset < 0 ? 1 : -1}]
    set source [expr {$x - $side * 2.145}]
    set drain  [expr {$x + $side * 2.145}]
    tie $source [expr {$load_high - 0.1}] $vss_y
    if {$role eq "diode"} {
        tie $drain [expr {$gate_high - 0.1}] [expr {$load_low + 0.1}]
    } else {
        stack $drain $stage_y 1 2
    }
}

# MIRROR gate line, fed from the M1 drains
set mirror_y [expr {$gate_low + 0.03}]
rect m1 [expr {$centre - 10.08}] [expr {$gate_low - 0.17}] [expr {$centre + 10.08}] $gate_high
foreach side {-1 1} {
    set x [expr {$centre + $side * 4.105}]
    vwire m3 $x $pmos_y $mirror_y
    stack $x $mirror_y 1 3
}

# STAGE1 from the M2 drains to the M4 drains
rect m3 [expr {$centre - 0.83}] [expr {$pmos_y - 0.25}] [expr {$centre + 0.83}] [expr {$stage_y + 0.25}]
foreach side {-1 1} {
    stack [expr {$centre + $side * 0.555}] $stage_y 2 3
}

# ----------------------------------------------------------------------------
# Second stage and RZ
# ----------------------------------------------------------------------------
# M6 strips at 1.79 um steps from -16.11 to 16.11, y -4.845 to 5.155; gate
# pads from -5.235 to -5.005. Even strips are sources.

place $gain XM6 $m6_x $out_y
set m6_low  [expr {$out_y - 4.845}]
set m6_high [expr {$out_y + 5.155}]
for {set index 0} {$index <= 18} {incr index} {
    set x [expr {$m6_x + ($index - 9) * 1.79}]
    if {$index % 2 == 0} {
        tie $x [expr {$m6_high - 0.1}] $vss_y
    } else {
        stack $x $out_y 1 2
    }
}
hwire m2 $out_y [expr {$m6_x - 14.32 - 0.2}] [expr {$m6_x + 14.32 + 0.2}]

rect m1 [expr {$m6_x - 15.945}] [expr {$out_y - 5.405}] \
        [expr {$m6_x + 15.945}] [expr {$out_y - 5.005}]
set gate_y [expr {$out_y - 5.205}]
stack [expr {$m6_x - 15.2}] $gate_y 1 2

place $rz XRZ $rz_x $nmos_y
stack $rz_x $gate_y 1 2
hwire m2 $stage_y [expr {$centre - 0.755}] [expr {$rz_x + 0.2}]
vwire m2 $rz_x $stage_y $gate_y 0.4
hwire m2 $gate_y $rz_x [expr {$m6_x - 15.0}]

# ----------------------------------------------------------------------------
# Cc
# ----------------------------------------------------------------------------
# Unit offsets: met3 bottom plate +-11.93 by +-11.2, top plate met4 from
# -11.535 to 10.075, and the bottom plate's own met4 strip at 11.43 to 11.91.
# The bottom plates (OUT) share one met3 sheet. The top plates (ZERO) join
# over the row, clear of those strips.

set cap_x0 [expr {$centre - 2 * $cap_pitch}]
set cap_top [expr {$cap_y + 11.2}]
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$cap_x0 + $k * $cap_pitch}]
    place $mim XCC_$k $x $cap_y
    vwire m4 $x [expr {$cap_y + 10.5}] [expr {$cap_top + 0.9}] 1.0
}
rect m3 [expr {$cap_x0 - 11.93}] [expr {$cap_y - 11.2}] \
        [expr {$cap_x0 + 4 * $cap_pitch + 11.93}] $cap_top
hwire m4 [expr {$cap_top + 0.65}] [expr {$cap_x0 - 0.5}] [expr {$cap_x0 + 4 * $cap_pitch + 0.5}] 0.5

# ZERO from the top of RZ to the plates
set zero_y [expr {$nmos_y + 2.5}]
stack $rz_x $zero_y 1 4
vwire m4 $rz_x $zero_y [expr {$cap_y - 10.0}]

# OUT from both source groups and M6 to the bottom plates
foreach x {28.0 95.0} {
    stack $x $bus_y 2 3
    vwire m3 $x $bus_y [expr {$cap_y - 10.5}]
}
stack 95.0 $out_y 2 3

# OUT and INN at the east edge
rect m3 [expr {$cap_x0 + 4 * $cap_pitch}] [expr {$cap_y - 11.2}] $width [expr {$cap_y - 10.2}]

# ----------------------------------------------------------------------------
# EN inverter
# ----------------------------------------------------------------------------
# Unit offsets: strips at -0.395 and 0.395, from y -0.68 to 0.32 for the
# pfet with its gate pad centred at 0.64, and from -0.095 to 0.405 for the
# W 0.5 nfet with its gate pad centred at -0.37. VDD comes up on met3 from
# the first strip of the west source dummy.

rect nwell [expr {$mep_x - 3.0}] 14.4 [expr {$mep_x + 3.0}] 18.2
rail nsub $well_y [expr {$mep_x - 2.4}] [expr {$mep_x + 2.4}] \
    [expr {$mep_x - 2.6}] [expr {$mep_x + 2.6}]
set dummy_strip [expr {7.4 - 3.435}]
stack $dummy_strip 6.0 1 3
vwire m3 $dummy_strip 6.0 $well_y
stack $dummy_strip $well_y 1 3

place $plog XMEP $mep_x $logic_y
place $nlog XMEN $men_x $logic_y
tie [expr {$mep_x - 0.395}] [expr {$logic_y - 0.6}] $well_y
tie [expr {$men_x - 0.395}] [expr {$logic_y + 0.3}] $vss_y

# EN from the west edge to both gates
stack $mep_x $en_y 1 2
hwire m2 $en_y 0.0 [expr {$men_x - 1.2}]
set en_jog [expr {$men_x - 1.2}]
stack $en_jog $en_y 1 2
tie $en_jog [expr {$logic_y - 0.485}] $en_y
rect m1 [expr {$en_jog - 0.115}] [expr {$logic_y - 0.485}] \
        [expr {$men_x + 0.23}] [expr {$logic_y - 0.255}]

# ENB trunk from both drains
set mep_mid [expr {$logic_y - 0.18}]
set men_mid [expr {$logic_y + 0.155}]
stack [expr {$mep_x + 0.395}] $mep_mid 1 2
stack [expr {$men_x + 0.395}] $men_mid 1 2
vwire m2 [expr {$mep_x + 0.395}] $enb_y $mep_mid 0.4
vwire m2 [expr {$men_x + 0.395}] $enb_y $men_mid 0.4
hwire m2 $enb_y [expr {$mep_x + 0.195}] [expr {$mhs_x + 0.2}]

# ----------------------------------------------------------------------------
# MHO on OUT, MHS on STAGE1
# ----------------------------------------------------------------------------

place $nout XMHO $mho_x $mho_y
tie [expr {$mho_x - 0.395}] [expr {$mho_y + 0.3}] $vss_y
set mho_mid [expr {$mho_y + 0.155}]
stack [expr {$mho_x + 0.395}] $mho_mid 1 3
hwire m3 $mho_mid [expr {$mho_x + 0.395}] 28.0
set mho_gate [expr {$mho_y - 0.62}]
stack 24.8 $mho_gate 1 2
vwire m2 24.8 $enb_y $mho_gate 0.4
rect m1 24.8 [expr {$mho_gate - 0.115}] [expr {$mho_x + 0.23}] [expr {$mho_gate + 0.115}]

# MHS drain on M6's gate line, extended east
place $nlog XMHS $mhs_x $mhs_y
tie [expr {$mhs_x + 0.395}] [expr {$mhs_y + 0.3}] $vss_y
rect m1 [expr {$m6_x + 15.9}] [expr {$out_y - 5.405}] [expr {$mhs_x - 0.28}] [expr {$out_y - 5.005}]
set mhs_gate [expr {$mhs_y - 0.37}]
stack $mhs_x $mhs_gate 1 2
vwire m2 $mhs_x $enb_y $mhs_gate 0.4

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}

pin INP m4 [expr {$centre - 0.25}] 0.0 [expr {$centre + 0.25}] 0.5 1
pin INN m2 [expr {$width - 0.5}] [expr {$inn_y - 0.2}] $width [expr {$inn_y + 0.2}] 2
pin OUT m3 [expr {$width - 0.5}] [expr {$cap_y - 11.2}] $width [expr {$cap_y - 10.2}] 3
pin VBP m2 0.0 [expr {$vbp_y - 0.2}] 0.5 [expr {$vbp_y + 0.2}] 4
pin EN  m2 0.0 [expr {$en_y - 0.2}] 0.5 [expr {$en_y + 0.2}] 5
pin VDD m1 0.0 [expr {$vdd_y - 0.3}] 0.5 [expr {$vdd_y + 0.3}] 6
pin VSS m1 0.0 [expr {$vss_y - 0.3}] 0.5 [expr {$vss_y + 0.3}] 7

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force $unit $half $sink $gain $rz $mim $plog $nout $nlog kemscfilter_buffer
gds write kemscfilter_buffer
quit -noprompt
