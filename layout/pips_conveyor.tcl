# ----------------------------------------------------------------------------
#  pips_conveyor.tcl   conveyor layout, guarded input and matched bias arrays
# ----------------------------------------------------------------------------

# ============================================================================
#  Sizes
# ============================================================================
#                  w      l      fingers
set size(sink)   {2      8      1}
set size(source) {8      4      1}
set size(m1)     {10     0.5    12}
set size(m2)     {15     0.15   16}
set size(msrc)   {12     0.5    2}
set size(clamp)  {2      0.5    1}
set size(cancel) {0.42   20     1}
set size(off)    {1      0.15   1}
set size(aoff)   {2      0.15   1}
set size(boost)  {1      2      1}
set res_l        12
set cancel_res_l 18
set rc_l         10
set delay_l      131.25
set crc_size     {100    100}
set delay_size   {24     24}

# Sink units under ib: N its diode, B the I_B array, P the I_P reference, D dummy.
set sinks {
    DBPBBNBPBBPBBNPBBPBBPBBNBPBD
    DBPBBPBNBPBBPBBPBBPBNBPBBPBD
}

# Source units under vbp: Q its diode, I the I_P array, D dummy.
set sources {
    DIQIIQIIIQIIQIIQIIIQIIQID
    DIQIIQIIQIIQIQIIQIIQIIQID
}

# Channel of m3 trunks, left to right, after the logic row's own columns
set trunks {ib anode x cancel g2 g2m vbp VDD VSS}

drc off
units microns
snap internal
load pips_conveyor
set row_right 0
set face_alike 0
set jumpers {}

source [file join [file dirname [info script]] draw.tcl]

# Guard ring to VSS
proc guard_ring {x1 y1 x2 y2} {
    set sides [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2]
    foreach {a b c d} $sides {
        rect psubdiff [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        rect metal1 [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
    }
    foreach {a b c d} [lrange $sides 0 7] {
        rect psubdiffcont [expr {$a + 0.2}] [expr {$b - 0.085}] [expr {$c - 0.2}] [expr {$d + 0.085}]
        rect mcon [expr {$a + 0.2}] [expr {$b - 0.085}] [expr {$c - 0.2}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [lrange $sides 8 15] {
        rect psubdiffcont [expr {$a - 0.085}] [expr {$b + 0.2}] [expr {$c + 0.085}] [expr {$d - 0.2}]
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.6}] [expr {$c + 0.085}] [expr {$d - 0.6}]
    }
    foreach y [list $y1 $y2] {
        via1 [expr {$x1 + 1.0}] $y
        bus VSS $y [expr {$x1 + 1.2}]
    }
}

# ============================================================================
#  Logic row and floor plan
# ============================================================================
# Kit cells along the bottom: the boost gate and the two inverters. The delay
# resistor stands left of them.

set x_cells 5.0
logic_cell nor2_1 $x_cells {{left 0.23 dly} {up 0.69 boost} {right 1.15 en_b}}
logic_cell inv_1 [expr {$x_cells + 4.0}] {{left 0.445 en} {right 0.935 en_b}}
logic_cell inv_1 [expr {$x_cells + 8.0}] {{left 0.445 boost} {right 0.935 boost_b}}
set index 0
foreach net $trunks { set column($net) [expr {$x_cells + 12.0 + 1.2 * $index}]; incr index }
logic_rails $x_cells [expr {$x_cells + 10.03}]
set x_rows [expr {$column(VSS) + 10.0}]

resistor res_high_po_0p35 2.0 4.4 $delay_l en dly

# ============================================================================
#  Switches, clamp, anode switch, M1 and cancel sink
# ============================================================================

lassign $size(off) w l
lassign $size(clamp) w_clamp l_clamp
lassign $size(m1) w_m1 l_m1 fingers
lassign $size(boost) w_boost l_boost
lassign $size(aoff) w_aoff l_aoff
set units [list \
    [list $w $l en_b ib VSS ""] \
    [list $w $l en_b g2 VSS ""] \
    [list $w $l en_b dly VSS ""] \
    [list $w_boost $l_boost boost vbp VSS ""] \
    [list $w_clamp $l_clamp ib VDD anode ""] \
    [list $w_aoff $l_aoff en_b anode VSS ""]]
for {set finger 0} {$finger < $fingers} {incr finger} { lappend units [list $w_m1 $l_m1 anode g2 VSS ""] }
set y [row n $x_rows 6.0 $units]

# The cancel sink's source resistor is longer than the other rows' (res_l),
# which sets the zero-charge code.
lassign $size(cancel) w l
set y [row n $x_rows $y [list [list $w $l ib cancel scn VSS]] $cancel_res_l]

# ============================================================================
#  I_B array and M2, inside the guard ring
# ============================================================================

set y_ring_low $y
set y [expr {$y + 1.5}]
lassign $size(sink) w l
foreach line $sinks {
    set units {}
    foreach kind [split $line ""] {
        switch $kind {
            N { lappend units [list $w $l ib ib sn VSS] }
            B { lappend units [list $w $l ib anode sn VSS] }
            P { lappend units [list $w $l ib vbp sn VSS] }
            D { lappend units [list $w $l VSS VSS VSS VSS] }
        }
    }
    set y [row n $x_rows $y $units]
}
set x_ring_high [expr {$row_end + 1.5}]
lassign $size(m2) w l fingers
set units {}
for {set finger 0} {$finger < $fingers} {incr finger} { lappend units [list $w $l g2m x anode ""] }
set y [row n $x_rows $y $units]
set x_ring_high [expr {max($x_ring_high, $row_end + 1.5)}]
guard_ring [expr {$x_rows - 3.5}] $y_ring_low $x_ring_high [expr {$y + 0.5}]
set y [expr {$y + 2.0}]

# ============================================================================
#  I_P array, header and Rc source
# ============================================================================

lassign $size(source) w l
foreach line $sources {
    set units {}
    foreach kind [split $line ""] {
        switch $kind {
            Q { lappend units [list $w $l vbp vbp sp VDD] }
            I { lappend units [list $w $l vbp x sp VDD] }
            D { lappend units [list $w $l VDD VDD VDD VDD] }
        }
    }
    set y [row p $x_rows $y $units]
}

lassign $size(off) w l
lassign $size(msrc) w_src l_src fingers
set units [list [list $w $l en vbp VDD ""] [list $w_boost $l_boost boost_b ib VDD ""]]
for {set finger 0} {$finger < $fingers} {incr finger} { lappend units [list $w_src $l_src vbp g2 VDD ""] }
set y [row p $x_rows $y $units]
set y_top $y

# ============================================================================
#  Loop link and Rc
# ============================================================================
# The metal link from g2 to g2m is the loop break of the return-ratio bench.
# Rc stands right of it; its lower end climbs to m4 and runs to the top plate
# of its capacitor.

set y_link [expr {$y + 1.5}]
set x_link [expr {$column(VSS) + 2.0}]
device sky130_fd_pr__res_generic_m1 $x_link $y_link w 1 l 1
rect metal1 [expr {$x_link - 0.5}] [expr {$y_link + 0.5}] [expr {$x_link + 0.5}] [expr {$y_link + 1.2}]
rect metal1 [expr {$x_link - 0.5}] [expr {$y_link - 0.5}] [expr {$x_link + 0.5}] [expr {$y_link - 1.2}]
via1 $x_link [expr {$y_link + 0.95}]
bus g2 [expr {$y_link + 0.95}] [expr {$x_link + 0.2}]
via1 $x_link [expr {$y_link - 0.95}]
bus g2m [expr {$y_link - 0.95}] [expr {$x_link + 0.2}]

set x_rc [expr {$x_link + 4.0}]
set y_rc [expr {$y_link + $rc_l / 2.0 + 2.5}]
device sky130_fd_pr__res_high_po_1p41 $x_rc $y_rc l $rc_l
set head [expr {$rc_l / 2.0 + 1.0}]
via1 $x_rc [expr {$y_rc + $head}]
bus g2 [expr {$y_rc + $head}] [expr {$x_rc + 0.2}]
set y_rc_low [expr {$y_rc - $head}]
via1 $x_rc $y_rc_low
via2 $x_rc $y_rc_low
via3 $x_rc $y_rc_low
set y_top [expr {$y_rc + $head + 2.0}]

# ============================================================================
#  Delay and Rc capacitors
# ============================================================================

set x_right [expr {max($x_ring_high, $row_right)}]
lassign $delay_size w l
set x_cap [expr {$x_right + [lindex $crc_size 0] / 2.0 + 6.0}]
set y_cap [expr {7.0 + $l / 2.0}]
mim $x_cap $y_cap $w $l VSS
set y_from [expr {$y_cap + $l / 2.0 + 2.0}]
tap_trunk3 dly $y_from
mim_top $x_cap $y_cap $l [expr {$column(dly) - 0.25}] $y_from

lassign $crc_size w l
set y_cap [expr {$y_from + 8.0 + $l / 2.0}]
mim $x_cap $y_cap $w $l VSS
mim_top $x_cap $y_cap $l [expr {$x_rc - 0.25}] $y_rc_low
set y_top [expr {max($y_top, $y_cap + $l / 2.0 + 2.0)}]

# ============================================================================
#  Trunks, ports and output
# ============================================================================

finish pips_conveyor {VDD VSS anode x cancel en ib} $y_top
