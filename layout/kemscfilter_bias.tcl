# ============================================================================
# kemscfilter_bias.tcl  bias diode, VBP filter and power-down
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Lengths in um, origin at the lower left corner. The diode is the buffer's
# current source unit, drawn in the same row height with a dummy either
# side, so the rails line up when the bias abuts the buffer's west edge. RB
# runs up the west edge and CF sits over the row. The power-down devices
# sit between the row and the VSS rail: MS in an n-well of its own on
# DIODE, MU and MEP in a small VDD well fed from CF's VDD strap, MC and MEN
# on the substrate. ENB runs on met3 under CF, 2 um below the MiM plates
# (capm.11 asks 1.34 um to unrelated met3).

set width      36.0
set pmos_y     7.0
set vdd_y      0.9
set vss_y      30.55
set bus_y      9.5
set vbp_y      12.14
set rb_x       1.5
set rb_y       29.0
set cf_x       19.6
set cf_y       40.0

set ms_x       8.0
set ms_y       18.2
set ibias_y    18.2
set en_y       17.64
set enb_y      22.6
set well_y     15.0
set mu_x       24.0
set mep_x      27.5
set logic_y    17.0
set mc_x       14.0
set men_x      31.0
set nfet_y     21.0

# device  x     role
set units {
    XDB_0  8.0   dummy
    XMB    16.0  diode
    XDB_1  24.0  dummy
}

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

set unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
              w 10 l 2 nf 3 m 1 guard 0 topc 1 botc 0]
set rb   [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
              w 0.35 l 50 m 1 nx 1 guard 0]
set mim  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
              w 30 l 30]
set pass [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
              w 5 l 1 nf 4 m 1 guard 0 topc 1 botc 0]
set plog [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
              w 1 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0]
set nclp [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 1 l 0.5 nf 1 m 1 guard 0 topc 0 botc 1]
set nlog [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 0.5 l 0.5 nf 1 m 1 guard 0 topc 0 botc 1]

cellname create kemscfilter_bias
load kemscfilter_bias

# ----------------------------------------------------------------------------
# Rails and well
# ----------------------------------------------------------------------------

rect nwell 3.6 0.3 28.4 13.0
rail nsub $vdd_y 4.6 27.4 0.0 $width
rail psub $vss_y 3.5 33.0 0.0 $width

# ----------------------------------------------------------------------------
# Diode
# ----------------------------------------------------------------------------
# Unit offsets as in the buffer: strips at -3.435, -1.145, 1.145 and 3.435
# from y -5.18 to 4.82, gate pads from 5.025 to 5.255, strips 0 and 2 the
# sources.

set strip_low  [expr {$pmos_y - 5.18}]
set strip_high [expr {$pmos_y + 4.82}]
set pad_low    [expr {$pmos_y + 5.025}]
set pad_high   [expr {$pmos_y + 5.255}]

foreach {name x role} $units {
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
    rect m1 [expr {$x - 3.27}] $pad_low [expr {$x + 3.27}] $pad_high
    tie [lindex $strips 1] [expr {$strip_high - 0.1}] $pad_high
    set diode_x [lindex $strips 3]
}

# ----------------------------------------------------------------------------
# RB and DIODE
# ----------------------------------------------------------------------------
# RB contacts: met1 from 24.945 to 27.05 either side of its centre.

place $rb XRB $rb_x $rb_y
stack $rb_x [expr {$rb_y - 26.0}] 1 2
vwire m2 $rb_x [expr {$rb_y - 26.0}] $bus_y 0.4
hwire m2 $bus_y [expr {$rb_x - 0.2}] [expr {$diode_x + 0.2}]

# ----------------------------------------------------------------------------
# CF and VBP
# ----------------------------------------------------------------------------
# Unit offsets for 30 x 30 um: met3 bottom plate +-15.93 by +-15.2, top
# plate met4 from -15.535 to 14.075 by +-14.805.

place $mim XCF $cf_x $cf_y

# top plate to the far end of RB, and down to the east edge on met2
set rb_top [expr {$rb_y + 26.0}]
stack $rb_x $rb_top 1 4
hwire m4 [expr {$rb_top - 0.5}] [expr {$rb_x - 0.25}] [expr {$cf_x - 15.0}] 0.5
set drop_x [expr {$cf_x + 0.4}]
vwire m4 $drop_x $vbp_y [expr {$cf_y - 14.0}]
stack $drop_x $vbp_y 2 4
hwire m2 $vbp_y $drop_x $width

# bottom plate to the VDD rail
set vdd_x 33.0
stack $vdd_x $vdd_y 1 3
vwire m3 $vdd_x $vdd_y [expr {$cf_y - 14.5}]

# ----------------------------------------------------------------------------
# Pass switch MS
# ----------------------------------------------------------------------------
# Four fingers of W 5 um: strips at 1.29 um steps from -2.58, y -2.68 to
# 2.32, gate pads from 2.525 to 2.755. Even strips are sources on DIODE and
# go down to the well tap, which is on DIODE as well.

rect nwell [expr {$ms_x - 3.8}] 14.4 [expr {$ms_x + 3.8}] [expr {$ms_y + 3.0}]
set tap_y [expr {$ms_y - 3.4}]
rail nsub $tap_y [expr {$ms_x - 3.4}] [expr {$ms_x + 3.4}] \
    [expr {$ms_x - 3.4}] [expr {$ms_x + 3.4}]
place $pass XMS $ms_x $ms_y
for {set index 0} {$index <= 4} {incr index} {
    set x [expr {$ms_x + ($index - 2) * 1.29}]
    if {$index % 2 == 0} {
        tie $x [expr {$ms_y - 2.58}] $tap_y
    } else {
        stack $x $ibias_y 1 2
    }
}
rect m1 [expr {$ms_x - 2.415}] [expr {$ms_y + 2.525}] [expr {$ms_x + 2.415}] [expr {$ms_y + 2.755}]

# DIODE down to the bus, IBIAS out to the west edge
set diode_tap_x [expr {$ms_x - 3.0}]
stack $diode_tap_x $tap_y 1 2
vwire m2 $diode_tap_x $bus_y $tap_y 0.4
hwire m2 $ibias_y 0.0 [expr {$mc_x + 0.595}]

# ENB from the gate pads up to its met3 line
tie $ms_x [expr {$ms_y + 2.6}] $enb_y
stack $ms_x $enb_y 1 3
hwire m3 $enb_y $ms_x [expr {$mep_x + 0.595}]

# ----------------------------------------------------------------------------
# MU, MEP in the VDD well
# ----------------------------------------------------------------------------
# Unit offsets: strips at -0.395 and 0.395 from y -0.68 to 0.32, gate pad
# centred at 0.64. The tap is fed from CF's VDD strap on met3.

rect nwell [expr {$mu_x - 1.6}] 14.4 [expr {$mep_x + 1.6}] 18.2
rail nsub $well_y [expr {$mu_x - 1.2}] [expr {$mep_x + 1.2}] [expr {$mu_x - 1.2}] 33.3
stack 33.0 $well_y 1 3
place $plog XMU $mu_x $logic_y
place $plog XMEP $mep_x $logic_y
foreach x [list $mu_x $mep_x] {
    tie [expr {$x - 0.395}] [expr {$logic_y - 0.6}] $well_y
}

# VBP from MU to the met4 drop
set strip_mid [expr {$logic_y - 0.18}]
stack [expr {$mu_x + 0.395}] $strip_mid 1 2
hwire m2 $strip_mid [expr {$drop_x - 0.2}] [expr {$mu_x + 0.595}]
stack $drop_x $strip_mid 2 4

# ENB from MEP up to the met3 line
stack [expr {$mep_x + 0.395}] $strip_mid 1 3
vwire m3 [expr {$mep_x + 0.395}] $strip_mid [expr {$enb_y + 0.2}] 0.4

# EN across both gates and out to the east edge
rect m1 [expr {$mu_x - 0.23}] [expr {$logic_y + 0.525}] [expr {$mep_x + 0.23}] [expr {$logic_y + 0.755}]
set en_x [expr {($mu_x + $mep_x) / 2}]
stack $en_x $en_y 1 2
hwire m2 $en_y $en_x $width

# ----------------------------------------------------------------------------
# MC, MEN on the substrate
# ----------------------------------------------------------------------------
# Unit offsets: strips at -0.395 and 0.395 from y -0.345 (W 1) or -0.095
# (W 0.5) to 0.655 or 0.405, gate pad centred at -0.62 or -0.37. Sources go
# up to the VSS rail.

place $nclp XMC $mc_x $nfet_y
place $nlog XMEN $men_x $nfet_y
foreach x [list $mc_x $men_x] {
    tie [expr {$x - 0.395}] [expr {$nfet_y + 0.3}] $vss_y
}

# MC drain to IBIAS, gate to ENB around its source strip
set mc_mid [expr {$nfet_y + 0.155}]
stack [expr {$mc_x + 0.395}] $mc_mid 1 2
vwire m2 [expr {$mc_x + 0.395}] $ibias_y $mc_mid 0.4
set jog_x [expr {$mc_x - 1.4}]
rect m1 [expr {$mc_x - 0.23}] [expr {$nfet_y - 0.9}] [expr {$mc_x + 0.23}] [expr {$nfet_y - 0.505}]
rect m1 [expr {$jog_x - 0.115}] [expr {$nfet_y - 0.9}] [expr {$mc_x + 0.23}] [expr {$nfet_y - 0.67}]
tie $jog_x [expr {$nfet_y - 0.9}] $enb_y
stack $jog_x $enb_y 1 3

# MEN drain to ENB, gate down to EN
set men_mid [expr {$nfet_y + 0.155}]
stack [expr {$men_x + 0.395}] $men_mid 1 3
hwire m3 $men_mid [expr {$mep_x + 0.395}] [expr {$men_x + 0.395}]
tie $men_x $en_y [expr {$nfet_y - 0.4}]
stack $men_x $en_y 1 2

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}

pin IBIAS m2 0.0 [expr {$ibias_y - 0.2}] 0.5 [expr {$ibias_y + 0.2}] 1
pin EN    m2 [expr {$width - 0.5}] [expr {$en_y - 0.2}] $width [expr {$en_y + 0.2}] 2
pin VBP   m2 [expr {$width - 0.5}] [expr {$vbp_y - 0.2}] $width [expr {$vbp_y + 0.2}] 3
pin VDD   m1 0.0 [expr {$vdd_y - 0.3}] 0.5 [expr {$vdd_y + 0.3}] 4
pin VSS   m1 0.0 [expr {$vss_y - 0.3}] 0.5 [expr {$vss_y + 0.3}] 5

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force $unit $rb $mim $pass $plog $nclp $nlog kemscfilter_bias
gds write kemscfilter_bias
quit -noprompt
