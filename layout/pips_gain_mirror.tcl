# ----------------------------------------------------------------------------
#  pips_gain_mirror.tcl   gain mirror layout, common-centroid unit array
# ----------------------------------------------------------------------------

# ============================================================================
#  Sizes
# ============================================================================
#                  w      l      fingers
set size(unit)   {12     1.5    1}
set size(bias)   {2      8      1}
set size(md)     {10     0.15   60}
set size(off)    {1      0.15   1}
set size(goff)   {2      0.15   1}
set size(xoff)   {2      0.15   1}
set size(boost)  {2      1      1}
set size(pullup) {1      0.15   1}
set switch_w     {2      4      8      16}
set switch_l     0.15
set finger_w     8
set res_l        12
set delay_l      131.25
set cc_size      {70     71}
set delay_size   {24     24}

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

# Channel of m3 trunks, left to right, after the logic row's own columns
set trunks {x sum VDD VSS g gs0 gs1 gs2 gs3 ib gd}

drc off
units microns
snap internal
load pips_gain_mirror
set row_right 0
set face_alike 1
set jumpers {}

source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
#  Logic row and floor plan
# ============================================================================
# Kit cells along the bottom: the boost gate, then the enable and code
# inverters. The delay resistor stands left of them.

set x_cells 5.0
logic_cell nor2_1 $x_cells {{left 0.23 dly} {up 0.69 boost} {right 1.15 en_b}}
set x $x_cells
foreach net {en g0 g1 g2 g3} {
    set x [expr {$x + 4.0}]
    logic_cell inv_1 $x [list [list left 0.445 $net] [list right 0.935 ${net}_b]]
}
set index 0
foreach net $trunks { set column($net) [expr {$x + 4.0 + 1.2 * $index}]; incr index }
logic_rails $x_cells [expr {$x + 2.03}]
set x_rows [expr {$column(gd) + 4.0}]

resistor res_high_po_0p35 2.0 4.4 $delay_l en dly

# ============================================================================
#  Bias units, switches and level shift
# ============================================================================

lassign $size(bias) w l
set units {}
foreach kind {D N N S N N N D} {
    switch $kind {
        N { lappend units [list $w $l ib ib sn VSS] }
        S { lappend units [list $w $l ib gd ss VSS] }
        D { lappend units [list $w $l VSS VSS VSS VSS] }
    }
}
set y [row n $x_rows 6.0 $units]

# Switches wider than finger_w are split, so no p diffusion lies more than
# 15 um from its tap (LU.3).
set units {}
foreach bit {0 1 2 3} width $switch_w {
    set fingers [expr {max(1, int(ceil($width / double($finger_w))))}]
    set w [expr {$width / double($fingers)}]
    for {set finger 0} {$finger < $fingers} {incr finger} { lappend units [list $w $switch_l g$bit g gs$bit ""] }
}
lassign $size(off) w l
lappend units [list $w $l en_b ib VSS ""] [list $w $l en_b dly VSS ""]
lassign $size(boost) w l
lappend units [list $w $l boost gd VSS ""]
set y [row n $x_rows $y $units]

# MD in two rows of fingers
lassign $size(md) w l fingers
foreach half {0 1} {
    set units {}
    for {set finger 0} {$finger < $fingers / 2} {incr finger} { lappend units [list $w $l x x gd ""] }
    set y [row n $x_rows $y $units]
}

set units {}
lassign $size(pullup) w_up l_up
foreach bit {0 1 2 3} width $switch_w {
    set fingers [expr {max(1, int(ceil($width / double($finger_w))))}]
    set w [expr {$width / double($fingers)}]
    for {set finger 0} {$finger < $fingers} {incr finger} { lappend units [list $w $switch_l g${bit}_b gs$bit g ""] }
    lappend units [list $w_up $l_up g$bit gs$bit VDD ""]
}
lassign $size(goff) w l
lappend units [list $w $l en gd VDD ""]
lassign $size(xoff) w l
lappend units [list $w $l en x VDD ""]
set y [row p $x_rows $y $units]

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
#  Level-shift and delay capacitors
# ============================================================================

lassign $cc_size w l
set x_cap [expr {$row_right + $w / 2.0 + 6.0}]
set y_cap [expr {7.0 + $l / 2.0}]
mim $x_cap $y_cap $w $l gd
set y_from [expr {$y_cap + $l / 2.0 + 2.0}]
tap_trunk3 x $y_from
mim_top $x_cap $y_cap $l [expr {$column(x) - 0.25}] $y_from

set y_cap [expr {$y_from + 8.0 + [lindex $delay_size 1] / 2.0}]
lassign $delay_size w l
mim $x_cap $y_cap $w $l VSS
set y_from [expr {$y_cap + $l / 2.0 + 2.0}]
tap_trunk3 dly $y_from
mim_top $x_cap $y_cap $l [expr {$column(dly) - 0.25}] $y_from
set y_top [expr {max($y_top, $y_from + 1.0)}]

# ============================================================================
#  Trunks, ports and output
# ============================================================================
# vsum has no trunk inside the cell: a stub beside gd carries its port.

set column(vsum) [expr {$column(gd) + 1.2}]
rect metal3 [expr {$column(vsum) - 0.25}] [expr {$y_top + 0.5}] [expr {$column(vsum) + 0.25}] [expr {$y_top + 2.0}]
finish pips_gain_mirror {VDD VSS x sum vsum g3 g2 g1 g0 en ib} $y_top
