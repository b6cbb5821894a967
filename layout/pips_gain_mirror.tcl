# ----------------------------------------------------------------------------
#  pips_gain_mirror.tcl   gain mirror layout, common-centroid unit array
# ----------------------------------------------------------------------------

# ============================================================================
#  Sizes
# ============================================================================
#                  w      l      fingers
set size(unit)   {12     1.5    1}
set size(switch) {1      0.15   1}
set size(goff)   {2      0.15   1}
set size(bias)   {2      8      1}
set size(md)     {10     0.15   4}
set res_l        12
set cc_size      {70     71}

# Unit array: I input (x), O fixed output, 0 to 3 switched outputs (sum), D dummy.
# The pattern is point-symmetric about the centre unit, so every group's
# centroid falls on it.
set array {
    DDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDD
    DIIII3IIIIOIIII3IIII2IIII3IIIIOIIII3IIIID
    DIIIIOIIII2IIIIIIII101IIIIIIII2IIIIOIIIID
    DIIII3IIIIOIIII3IIII2IIII3IIIIOIIII3IIIID
    DDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDDD
}

# Channel of m3 trunks, left to right; inverter nets get their own columns.
set trunks {x sum VDD VSS g gs0 gs1 gs2 gs3 ib gd}
set inverters {en g0 g1 g2 g3}

drc off
units microns
snap internal
load pips_gain_mirror
set row_right 0

# ============================================================================
#  Drawing helpers
# ============================================================================

proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.13 0.215
    pad metal2 $x $y 0.215 0.13
    pad via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.225 0.14
    pad metal3 $x $y 0.2 0.2
    pad via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.25 0.25
    pad metal4 $x $y 0.25 0.25
    pad via3 $x $y 0.16 0.16
}

proc mcon {x y} {
    pad li $x $y 0.085 0.085
    pad mcon $x $y 0.085 0.085
    pad metal1 $x $y 0.115 0.145
}

# Kit device with its origin at x y; each size is generated once.
proc device {kind x y args} {
    global made
    set key "$kind $args"
    if {![info exists made($key)]} {
        set params [sky130::${kind}_defaults]
        dict set params guard 0
        dict set params botc 0
        foreach {name value} $args { dict set params $name $value }
        box 0 0 0 0
        magic::gencell sky130::$kind scratch {*}$params
        set made($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    box $x $y $x $y
    getcell $made($key) child 0 0 parent $x $y
}

# Connection of a net's trunk at height y
proc tap_trunk {net y} {
    global column span
    via2 $column($net) $y
    lappend span($net) $y
}

# Horizontal m2 bus from the net's trunk to x_end
proc bus {net y x_end} {
    global column
    rect metal2 [expr {$column($net) - 0.3}] [expr {$y - 0.25}] $x_end [expr {$y + 0.25}]
    tap_trunk $net $y
}

# ============================================================================
#  Unit row
# ============================================================================
# Each unit is {w l gate drain source resistor_end}; with a resistor end the
# source reaches that net through a res_high_po of length res_l.
# Gates leave upward to m2 buses above the row, drains and sources downward
# to buses below it; a tap strip in li runs between the devices and the gate
# buses, so gate stubs cross it on metal1.

proc row {type x0 y0 units} {
    global res_l
    set below {}
    set above {}
    set w_max 0
    set with_res 0
    foreach unit $units {
        lassign $unit w l gate drain source far
        lappend above $gate
        lappend below $drain
        if {$far eq ""} { lappend below $source } else { lappend below $far; set with_res 1 }
        set w_max [expr {max($w_max, $w)}]
    }
    set below [lsort -unique $below]
    set above [lsort -unique $above]
    set x [expr {$x0 + [lindex $units 0 1] / 2.0 + 0.3}]
    set l_last 0
    foreach unit $units {
        set l [lindex $unit 1]
        if {$l_last > 0} { set x [expr {$x + max(2.0, ($l_last + $l) / 2.0 + 1.2)}] }
        lappend xs $x
        set l_last $l
    }
    set x_end [expr {$x + $l / 2.0 + 0.7}]
    set ::row_end $x_end
    set ::row_right [expr {max($::row_right, $x_end)}]

    set y $y0
    foreach net $below { set bus_y($net) [expr {$y + 0.25}]; set y [expr {$y + 0.9}] }
    set res_y [expr {$y + 1.0 + $res_l / 2.0 + 2.1}]
    if {$with_res} { set y [expr {$res_y + $res_l / 2.0 + 2.1}] }
    set base [expr {$y + ($type eq "p" ? 1.6 : 0.8)}]
    set tap_y [expr {$base + $w_max + 1.1}]
    set y [expr {$tap_y + 1.0}]
    foreach net $above { set bus_y(g:$net) [expr {$y + 0.25}]; set y [expr {$y + 0.9}] }

    foreach net $below { bus $net $bus_y($net) $x_end }
    foreach net $above { bus $net $bus_y(g:$net) $x_end }

    # devices and their stubs
    foreach unit $units x $xs {
        lassign $unit w l gate drain source far
        set y_dev [expr {$base + $w / 2.0 + 0.2}]
        device sky130_fd_pr__${type}fet_01v8 $x $y_dev w $w l $l
        set x_s [expr {$x - $l / 2.0 - 0.145}]
        set x_d [expr {$x + $l / 2.0 + 0.145}]
        set y_bot [expr {$y_dev - $w / 2.0}]
        set y_top [expr {$y_dev + $w / 2.0 + 0.1}]

        rect metal1 [expr {$x - 0.115}] $y_top [expr {$x + 0.115}] $bus_y(g:$gate)
        via1 $x $bus_y(g:$gate)
        rect metal1 [expr {$x_d - 0.115}] $y_bot [expr {$x_d + 0.115}] $bus_y($drain)
        via1 $x_d $bus_y($drain)
        if {$far eq ""} {
            rect metal1 [expr {$x_s - 0.115}] $y_bot [expr {$x_s + 0.115}] $bus_y($source)
            via1 $x_s $bus_y($source)
        } else {
            device sky130_fd_pr__res_high_po_0p35 $x_s $res_y l $res_l
            set head [expr {$res_l / 2.0 + 1.0}]
            rect metal1 [expr {$x_s - 0.115}] $y_bot [expr {$x_s + 0.115}] [expr {$res_y + $head}]
            rect metal1 [expr {$x_s - 0.115}] [expr {$res_y - $head}] [expr {$x_s + 0.115}] $bus_y($far)
            via1 $x_s $bus_y($far)
            if {$source eq $drain} {
                rect metal1 $x_s [expr {$y_bot - 0.5}] $x_d [expr {$y_bot - 0.27}]
            }
        }
    }

    # well tap strip, tied at its left end
    set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
    set sub [expr {$type eq "p" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$type eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    set x_tap [expr {$x0 - 2.0}]
    rect $sub [expr {$x_tap - 0.3}] [expr {$tap_y - 0.205}] $x_end [expr {$tap_y + 0.205}]
    rect $contact [expr {$x_tap - 0.18}] [expr {$tap_y - 0.085}] [expr {$x_end - 0.12}] [expr {$tap_y + 0.085}]
    rect li [expr {$x_tap - 0.26}] [expr {$tap_y - 0.085}] [expr {$x_end - 0.04}] [expr {$tap_y + 0.085}]
    mcon $x_tap $tap_y
    via1 $x_tap $tap_y
    bus $rail $tap_y $x_tap
    if {$type eq "p"} {
        rect nwell [expr {$x0 - 3.0}] [expr {$base - 0.6}] [expr {$x_end + 0.8}] [expr {$tap_y + 0.8}]
    }
    return [expr {$y + 1.0}]
}

# ============================================================================
#  Floor plan
# ============================================================================

set index 0
foreach net $trunks { set column($net) [expr {6.0 + 4.0 * [llength $inverters] + 1.2 * $index}]; incr index }
set index 0
foreach net $inverters {
    set column($net) [expr {1.6 + 4.0 * $index}]
    set column(${net}_b) [expr {$column($net) + 2.58}]
    incr index
}
set x_rows [expr {$column(gd) + 4.0}]

# ============================================================================
#  Enable and code inverters
# ============================================================================
# Kit inverters in a row along the bottom of the channel, each with its own
# tap cell; A and Y reach their trunks through m1 and stacked vias.

set y_cells 0.0
set index 0
foreach net $inverters {
    set x [expr {$column($net) + 0.6}]
    box $x $y_cells $x $y_cells
    getcell sky130_fd_sc_hd__inv_1 child 0 0 parent $x $y_cells
    set x_tap [expr {$x + 1.38}]
    box $x_tap $y_cells $x_tap $y_cells
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent $x_tap $y_cells
    set y_pin [expr {$y_cells + 1.19}]
    mcon [expr {$x + 0.445}] $y_pin
    rect metal1 [expr {$column($net) - 0.15}] [expr {$y_pin - 0.15}] [expr {$x + 0.59}] [expr {$y_pin + 0.15}]
    via1 $column($net) $y_pin
    tap_trunk $net $y_pin
    mcon [expr {$x + 0.935}] $y_pin
    rect metal1 [expr {$x + 0.79}] [expr {$y_pin - 0.15}] [expr {$column(${net}_b) + 0.15}] [expr {$y_pin + 0.15}]
    via1 $column(${net}_b) $y_pin
    tap_trunk ${net}_b $y_pin
    incr index
}
set x_cells_end [expr {$column(g3_b) + 1.0}]
set x_rails [expr {$column(VSS) + 0.3}]
rect metal1 [expr {$column(en) + 0.6}] [expr {$y_cells - 0.24}] $x_rails [expr {$y_cells + 0.24}]
rect metal1 [expr {$column(en) + 0.6}] [expr {$y_cells + 2.48}] $x_rails [expr {$y_cells + 2.96}]
rect nwell [expr {$column(en) + 0.41}] [expr {$y_cells + 1.305}] [expr {$x_cells_end - 0.5}] [expr {$y_cells + 2.91}]
via1 $column(VSS) $y_cells
tap_trunk VSS $y_cells
via1 $column(VDD) [expr {$y_cells + 2.72}]
tap_trunk VDD [expr {$y_cells + 2.72}]

# ============================================================================
#  Bias units, switches and level shift
# ============================================================================

lassign $size(bias) w l
set bias {}
foreach kind {D N N S N N N D} {
    switch $kind {
        N { lappend bias [list $w $l ib ib sn VSS] }
        S { lappend bias [list $w $l ib gd ss VSS] }
        D { lappend bias [list $w $l VSS VSS VSS VSS] }
    }
}
set y [row n $x_rows 6.0 $bias]

lassign $size(switch) w l
lassign $size(md) w_md l_md fingers
set switches {}
foreach bit {0 1 2 3} { lappend switches [list $w $l g$bit g gs$bit ""] }
lappend switches [list $w $l en_b ib VSS ""]
for {set finger 0} {$finger < $fingers} {incr finger} { lappend switches [list $w_md $l_md x x gd ""] }
set y [row n $x_rows $y $switches]

lassign $size(goff) w_goff l_goff
set switches {}
foreach bit {0 1 2 3} {
    lappend switches [list $w $l g${bit}_b g gs$bit ""]
    lappend switches [list $w $l g$bit VDD gs$bit ""]
}
lappend switches [list $w_goff $l_goff en gd VDD ""]
set y [row p $x_rows $y $switches]

# metal link from g to gd, the loop break of the return-ratio bench
set y_link [expr {$y + 1.0}]
set x_link [expr {$column(gd) + 2.0}]
device sky130_fd_pr__res_generic_m1 $x_link $y_link w 1 l 1
rect metal1 [expr {$x_link - 0.5}] [expr {$y_link + 0.5}] [expr {$x_link + 0.5}] [expr {$y_link + 1.2}]
rect metal1 [expr {$x_link - 0.5}] [expr {$y_link - 0.5}] [expr {$x_link + 0.5}] [expr {$y_link - 1.2}]
via1 $x_link [expr {$y_link + 0.95}]
bus g [expr {$y_link + 0.95}] [expr {$x_link + 0.2}]
via1 $x_link [expr {$y_link - 0.95}]
bus gd [expr {$y_link - 0.95}] [expr {$x_link + 0.2}]
set y [expr {$y + 4.0}]

# ============================================================================
#  Unit array
# ============================================================================

lassign $size(unit) w l
foreach line [lreverse $array] {
    set units {}
    foreach kind [split $line ""] {
        switch $kind {
            I       { lappend units [list $w $l g x VDD ""] }
            O       { lappend units [list $w $l g sum VDD ""] }
            D       { lappend units [list $w $l VDD VDD VDD ""] }
            default { lappend units [list $w $l gs$kind sum VDD ""] }
        }
    }
    set y [row p $x_rows $y $units]
}
set y_top $y

# ============================================================================
#  Level-shift capacitor
# ============================================================================
# Placed right of the rows with its bottom-plate strip facing away, so gd
# reaches the m3 plate and x the m4 top plate straight from the channel.

lassign $cc_size w l
set x_cc [expr {$row_right + $w / 2.0 + 6.0}]
set y_cc [expr {6.0 + $l / 2.0}]
device sky130_fd_pr__cap_mim_m3_1 $x_cc $y_cc w $w l $l wmax $w lmax $l
set x_plate [expr {$x_cc - $w / 2.0}]
rect metal3 [expr {$column(gd) - 0.25}] [expr {$y_cc - 5.0}] [expr {$x_plate - 0.5}] [expr {$y_cc - 3.0}]
lappend span(gd) [expr {$y_cc - 4.0}]
via3 $column(x) [expr {$y_cc + 4.0}]
lappend span(x) [expr {$y_cc + 4.0}]
rect metal4 [expr {$column(x) - 0.25}] [expr {$y_cc + 3.0}] [expr {$x_plate + 5.0}] [expr {$y_cc + 5.0}]

# ============================================================================
#  Trunks and ports
# ============================================================================

foreach net [array names span] {
    set low [expr {[tcl::mathfunc::min {*}$span($net)] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$span($net)] + 0.25}]
    if {$net in {VDD VSS x sum ib en g0 g1 g2 g3}} { set high [expr {$y_top + 2.0}] }
    rect metal3 [expr {$column($net) - 0.25}] $low [expr {$column($net) + 0.25}] $high
}

set order 1
foreach net {VDD VSS x sum vsum g3 g2 g1 g0 en ib} {
    if {$net eq "vsum"} {
        set x [expr {$column(gd) + 1.2}]
        rect metal3 [expr {$x - 0.25}] [expr {$y_top + 0.5}] [expr {$x + 0.25}] [expr {$y_top + 2.0}]
    } else {
        set x $column($net)
    }
    box [expr {$x - 0.25}] [expr {$y_top + 1.5}] [expr {$x + 0.25}] [expr {$y_top + 2.0}]
    label $net c metal3
    port make $order
    incr order
}

# ============================================================================
#  Output
# ============================================================================

select top cell
gds write pips_gain_mirror.gds
quit -noprompt
