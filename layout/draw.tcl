# ----------------------------------------------------------------------------
#  draw.tcl   drawing procedures of the front-end layout scripts
# ----------------------------------------------------------------------------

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

# Kit device at its origin, one generated cell a size
proc device {kind x y args} {
    global made
    set orient 0
    if {[dict exists $args orient]} {
        set orient [dict get $args orient]
        set args [dict remove $args orient]
    }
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
    getcell $made($key) $orient child 0 0 parent $x $y
}

# Trunk contacts
proc tap_column {x y} {
    global span
    via2 $x $y
    lappend span($x) $y
}

proc tap_trunk {net y} {
    global column
    tap_column $column($net) $y
}

proc tap_trunk3 {net y} {
    global column span
    via3 $column($net) $y
    lappend span($column($net)) $y
}

# Bus from a trunk
proc bus {net y x_end} {
    global column
    rect metal2 [expr {$column($net) - 0.3}] [expr {$y - 0.25}] $x_end [expr {$y + 0.25}]
    tap_trunk $net $y
}

# Kit logic cell with its own tap cell. Left and right pins leave on m1 to a
# column beside the cell, a middle pin climbs on m2 to a column above it, since
# the rails block m1 both ways. A net met again gets a second column, joined
# to its first by an m4 jumper.
proc logic_cell {name x pins} {
    global column jumpers
    box $x 0 $x 0
    getcell sky130_fd_sc_hd__$name child 0 0 parent $x 0
    set x_tap [expr {$x + 1.38}]
    box $x_tap 0 $x_tap 0
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent $x_tap 0
    foreach pin $pins {
        lassign $pin way offset net
        set x_pin [expr {$x + $offset}]
        mcon $x_pin 1.19
        switch $way {
            left {
                set x_column [expr {$x - 0.6}]
                rect metal1 [expr {$x_column - 0.15}] 1.04 [expr {$x_pin + 0.145}] 1.34
                via1 $x_column 1.19
                tap_column $x_column 1.19
            }
            right {
                set x_column [expr {$x + 1.98}]
                rect metal1 [expr {$x_pin - 0.145}] 1.04 [expr {$x_column + 0.15}] 1.34
                via1 $x_column 1.19
                tap_column $x_column 1.19
            }
            up {
                set x_column $x_pin
                via1 $x_pin 1.19
                rect metal2 [expr {$x_pin - 0.13}] 1.19 [expr {$x_pin + 0.13}] 3.5
                tap_column $x_column 3.5
            }
        }
        if {[info exists column($net)]} {
            lappend jumpers [list $net $x_column]
        } else {
            set column($net) $x_column
        }
    }
}

# Logic rails, well and jumpers
proc logic_rails {x1 x2} {
    global column jumpers
    set x_rails [expr {max($column(VDD), $column(VSS)) + 0.3}]
    rect metal1 $x1 -0.24 $x_rails 0.24
    rect metal1 $x1 2.48 $x_rails 2.96
    rect nwell [expr {$x1 - 0.19}] 1.305 $x2 2.91
    via1 $column(VSS) 0
    tap_trunk VSS 0
    via1 $column(VDD) 2.72
    tap_trunk VDD 2.72
    set y 3.9
    foreach jumper $jumpers {
        lassign $jumper net x
        tap_trunk3 $net $y
        via3 $x $y
        lappend ::span($x) $y
        rect metal4 [expr {min($x, $column($net)) - 0.25}] [expr {$y - 0.25}] \
            [expr {max($x, $column($net)) + 0.25}] [expr {$y + 0.25}]
        set y [expr {$y + 0.9}]
    }
}

# MIM capacitor turned so its bottom-plate strip faces the channel, where the
# bottom net arrives on m4. The top plate is reached from above (mim_top).
proc mim {x y w l bottom} {
    global column
    device sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l wmax $w lmax $l orient 180
    tap_trunk3 $bottom $y
    rect metal4 [expr {$column($bottom) - 0.25}] [expr {$y - 1.0}] [expr {$x - $w / 2.0 - 0.5}] [expr {$y + 1.0}]
}

proc mim_top {x y l x_from y_from} {
    rect metal4 $x_from [expr {$y_from - 0.5}] [expr {$x + 1.0}] [expr {$y_from + 0.5}]
    rect metal4 [expr {$x - 1.0}] [expr {$y + $l / 2.0 - 4.0}] [expr {$x + 1.0}] [expr {$y_from + 0.5}]
}

# Upright resistor between two trunks
proc resistor {kind x y l net_low net_high} {
    global column
    set y_mid [expr {$y + $l / 2.0 + 1.0}]
    device sky130_fd_pr__$kind $x $y_mid l $l
    foreach net [list $net_low $net_high] y_end [list $y [expr {$y + $l + 2.0}]] {
        via1 $x $y_end
        rect metal2 [expr {min($x, $column($net)) - 0.3}] [expr {$y_end - 0.25}] \
            [expr {max($x, $column($net)) + 0.3}] [expr {$y_end + 0.25}]
        tap_trunk $net $y_end
    }
}

# ============================================================================
#  Unit row
# ============================================================================
# Each unit is {w l gate drain source resistor_end}; with a resistor end the
# source reaches that net through a res_high_po of length res_len, which is
# res_l unless the row gives its own.
# Gates leave upward to m2 buses above the row, drains and sources downward
# to buses below it. Devices are top-aligned under a tap strip in li, which
# the gate stubs cross on metal1.

proc row {type x0 y0 units {res_len ""}} {
    if {$res_len eq ""} { set res_len $::res_l }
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
    set res_y [expr {$y + 1.0 + $res_len / 2.0 + 2.1}]
    if {$with_res} { set y [expr {$res_y + $res_len / 2.0 + 2.1}] }
    set base [expr {$y + ($type eq "p" ? 1.6 : 0.8)}]
    set tap_y [expr {$base + $w_max + 1.1}]
    set y [expr {$tap_y + 1.0}]
    foreach net $above { set bus_y(g:$net) [expr {$y + 0.25}]; set y [expr {$y + 0.9}] }

    foreach net $below { bus $net $bus_y($net) $x_end }
    foreach net $above { bus $net $bus_y(g:$net) $x_end }

    # devices and their stubs
    set right_net ""
    foreach unit $units x $xs {
        lassign $unit w l gate drain source far
        set y_dev [expr {$base + $w_max - $w / 2.0 + 0.2}]
        device sky130_fd_pr__${type}fet_01v8 $x $y_dev w $w l $l
        set x_s [expr {$x - $l / 2.0 - 0.145}]
        set x_d [expr {$x + $l / 2.0 + 0.145}]

        # With face_alike set, a unit without a source resistor turns its
        # drain to the left when the unit before it shows the same drain net
        # there, so neighbours face drain to drain and otherwise source to
        # source. A drain facing another net couples to it, and the mirror's
        # input x then loads on the supply or on sum.
        set flip [expr {$::face_alike && $far eq "" && $right_net eq $drain}]
        if {$flip} { lassign [list $x_d $x_s] x_s x_d }
        set right_net [expr {$flip ? $source : $drain}]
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
            device sky130_fd_pr__res_high_po_0p35 $x_s $res_y l $res_len
            set head [expr {$res_len / 2.0 + 1.0}]
            rect metal1 [expr {$x_s - 0.115}] $y_bot [expr {$x_s + 0.115}] [expr {$res_y + $head}]
            rect metal1 [expr {$x_s - 0.115}] [expr {$res_y - $head}] [expr {$x_s + 0.115}] $bus_y($far)
            via1 $x_s $bus_y($far)
            # a dummy's source joins its drain, so LVS drops it and its resistor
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
#  Trunks, ports and output
# ============================================================================
# Each metal3 trunk runs over the rows it taps; a port's trunk goes on up to
# its label above the cell, numbered in the order of the subcircuit's pins.

proc finish {cell ports y_top} {
    global span column
    foreach x [array names span] {
        set low [expr {[tcl::mathfunc::min {*}$span($x)] - 0.25}]
        set high [expr {[tcl::mathfunc::max {*}$span($x)] + 0.25}]
        foreach net $ports {
            if {[info exists column($net)] && $column($net) == $x} { set high [expr {$y_top + 2.0}] }
        }
        rect metal3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
    }

    set order 1
    foreach net $ports {
        set x $column($net)
        box [expr {$x - 0.25}] [expr {$y_top + 1.5}] [expr {$x + 0.25}] [expr {$y_top + 2.0}]
        label $net c metal3
        port make $order
        incr order
    }

    select top cell
    gds write $cell.gds
    quit -noprompt
}
