# ----------------------------------------------------------------------------
# sense_comparator.tcl    Preamplifier, StrongARM latch and NOR hold latch
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require venda

# ============================================================================
# Sizes in um
# ============================================================================

set pre_w        16.0
set pre_l        1.0
set pre_units    6
set tail_w       8.0
set tail_l       1.0
set tail_units   18
set load_w       6.0
set load_l       12.0
set rload_w      2.0
set rload_l      50.0
set rbias_w      0.5
set rbias_l      28.0
set rbias_count  10
set cap_side     8.2
set pair_w       16.0
set pair_l       0.55
set pair_units   1
set latch_p_w    8.0
set latch_n_w    8.0
set latch_l      0.55
set switch_p_w   4.0
set switch_n_w   4.0
set switch_l     0.55
set tail_count   2

# spacing in nm
set row_gap      1000
set channel_gap  1000
set cap_gap      3000
set cap_lift     4000
set bias_drop    3000

venda::cell_begin sense_comparator

# ============================================================================
# Rows, top down, left edges aligned
# ============================================================================

# The preamplifier takes the top rows. Its tail row holds the bias diode B
# and the replica unit R beside the 18 tail islands, so the tail current
# tracks the diode. The NMOS loads and their replica are one group over
# two rows, because 13 islands of L 12 um in one row would set the width
# of the whole cell.

# The StrongARM rows below keep the mirrored rail orders of revision 3, so
# each side of the latch meets the same neighbours. The two stages of the
# tail clock delay (U and V) and the PED switches (W and Z) have no mirror
# partner and take the ends of the switch rows.
set tail_half [string repeat T [expr {$tail_units / 2}]]
set latch_half [string repeat T [expr {$tail_count / 2}]]
set rows [list \
    pre_pair [list venda::diff_pair -type pmos -w $pre_w -l $pre_l -units $pre_units \
        -inputs {INP INN} -drains {PREN PREP} -tail SP -group pre_pair \
        -rails {VDD PREN INP SP INN PREP VDD}] \
    pre_tail [list venda::finger_array -type pmos -w $tail_w -l $tail_l \
        -pattern "DD${tail_half}BR${tail_half}DD" -group pre_tail -uniform 1 \
        -rails {VDD SP TG BP NB} \
        -nets {T {gate TG drain SP source VDD} B {gate BP drain BP source VDD}
               R {gate BP drain NB source VDD}}] \
    pre_load_a [list venda::finger_array -type nmos -w $load_w -l $load_l \
        -pattern DABRBAD -group pre_load -uniform 1 -rails {VSS PREN NB PREP VDD} \
        -nets {A {gate NB drain PREN source VSS} B {gate NB drain PREP source VSS}
               R {gate NB drain NB source VSS}}] \
    pre_load_b [list venda::finger_array -type nmos -w $load_w -l $load_l \
        -pattern DBADABD -group pre_load -uniform 1 -rails {VSS PREN NB PREP VDD} \
        -nets {A {gate NB drain PREN source VSS} B {gate NB drain PREP source VSS}}] \
    pair [list venda::diff_pair -type pmos -w $pair_w -l $pair_l -units $pair_units \
        -inputs {PREP PREN} -drains {P Q} -tail S -group pair \
        -rails {VDD P PREP S PREN Q VDD}] \
    latch_p [list venda::finger_array -type pmos -w $latch_p_w -l $latch_l \
        -pattern DDABDBADD -group latch_p -uniform 1 -rails {X P VDD Q Y} \
        -nets {A {gate Y drain X source P} B {gate X drain Q source Y}}] \
    switch_p [list venda::finger_array -type pmos -w $switch_p_w -l $switch_l \
        -pattern "WUCEF${latch_half}${latch_half}HGOV" -matched 0 -uniform 1 \
        -rails {PED TG CLKT CLKX CLK CLKB S DOUT QL SN1 Y VDD X SN2 QN} \
        -nets {
            W {gate PED  drain TG   source VDD}
            T {gate CLKT drain S    source VDD}
            C {gate CLK  drain CLKB source VDD}
            U {gate CLKB drain CLKX source VDD}
            V {gate CLKX drain CLKT source VDD}
            E {gate Y    drain SN1  source VDD}
            F {gate QL   drain QN   source SN1}
            G {gate X    drain SN2  source VDD}
            H {gate QN   drain QL   source SN2}
            O {gate QN   drain DOUT source VDD}}] \
    latch_n [list venda::diff_pair -type nmos -w $latch_n_w -l $latch_l -units 1 \
        -inputs {Y X} -drains {X Y} -tail VSS -group latch_n -rails {X VSS Y}] \
    switch_n [list venda::finger_array -type nmos -w $switch_n_w -l $switch_l \
        -pattern ZUCABPXYQKJOV -matched 0 -uniform 1 \
        -rails {PED TG BP VSS CLKT CLK CLKX DOUT QL X P CLKB Q Y QN} \
        -nets {
            Z {gate PED  drain TG   source BP}
            U {gate CLKB drain CLKX source VSS}
            V {gate CLKX drain CLKT source VSS}
            P {gate CLKB drain P    source VSS}
            Q {gate CLKB drain Q    source VSS}
            X {gate CLKB drain X    source VSS}
            Y {gate CLKB drain Y    source VSS}
            C {gate CLK  drain CLKB source VSS}
            A {gate Y    drain QN   source VSS}
            B {gate QL   drain QN   source VSS}
            J {gate X    drain QL   source VSS}
            K {gate QN   drain QL   source VSS}
            O {gate QN   drain DOUT source VSS}}] \
]

# stack, left edges aligned
set left 0
set top 0
set geometry [dict create]
set bundles {}
foreach {name command} $rows {
    set row [venda::place $command $left $top nw]
    dict set geometry $name $row
    lappend bundles [list [dict get $row rails] $left]
    set top [expr {[lindex [dict get $row bounds] 1] - $row_gap}]
}

# ============================================================================
# Channel, left of the rows
# ============================================================================

# PREP and PREN take neighbouring tracks with a VSS shield on each side,
# and so do X, P, Q and Y, which keep the order of revision 3.
set order {VSS VDD BP NB TG SP PED "" PREN PREP "" "" QL QN "" "" CLKT CLKB S "" "" Y Q P X "" "" CLKX CLK DOUT}
set pitch [expr {[venda::style track_width] + [venda::style track_space]}]
set channel_right [expr {$left - $channel_gap}]
set channel_width [expr {[llength $order] * $pitch - [venda::style track_space]}]
set tracks [venda::channel_tracks $order [expr {$channel_right - $channel_width}]]
set boxes [venda::route_channel $tracks $bundles {{X P Q Y} {QN QL} {PREN PREP}}]

# shields
foreach {supply net step} {VSS Y -2 VSS X 2 VDD QL -1 VDD QN 2 VSS PREN -1 VSS PREP 1} {
    lassign [dict get $boxes $net] x1 low x2 high
    set shift [expr {$step * $pitch}]
    venda::channel_shield $supply [list [expr {$x1 + $shift}] $low [expr {$x2 + $shift}] $high] \
        $tracks $bundles
}

# ============================================================================
# Resistors, right of the latch rows
# ============================================================================

# The resistors fill the space beside the narrow latch rows. A second
# channel between them picks up PREN, PREP, VSS and BP from the rails of
# the tail and load rows, which run across the full width above. Each
# resistor row's top bundle holds only VSS and the join track, and its
# ring ties that VSS, so only the bottom bundles are routed. The bias
# resistor sits lower than the loads, so its rails cross the loads' bodies
# and none of their rails.
set latch_right [tcl::mathfunc::max {*}[lmap name {pair latch_p switch_p latch_n switch_n} {
    lindex [dict get $geometry $name bounds] 2
}]]
set lower_top [expr {[lindex [dict get $geometry pre_load_b bounds] 1] - $row_gap}]
set side_order {BP VSS PREN PREP ""}
set side_left [expr {$latch_right + $channel_gap}]
set side_tracks [venda::channel_tracks $side_order $side_left]
set side_right [expr {$side_left + [llength $side_order] * $pitch - [venda::style track_space]}]

set load [venda::place [list venda::rppd_array -w $rload_w -l $rload_l -pattern DABBAD \
    -nets {A {PREN VSS} B {PREP VSS}} -bulk VSS -rails {PREN PREP VSS} -group pre_rload] \
    [expr {$side_right + $channel_gap}] $lower_top nw]
set bias [venda::place [list venda::rppd_array -w $rbias_w -l $rbias_l \
    -pattern "D[string repeat S $rbias_count]D" -nets {S {BP VSS}} -bulk VSS -rails {BP VSS}] \
    [expr {[lindex [dict get $load bounds] 2] + $channel_gap}] [expr {$lower_top - $bias_drop}] nw]
dict set geometry load $load
dict set geometry bias $bias

set side_bundles {}
foreach name {pre_tail pre_load_a pre_load_b} {
    lappend side_bundles [list [dict get $geometry $name rails] \
        [lindex [dict get $geometry $name bounds] 2]]
}
foreach row [list $load $bias] {
    lappend side_bundles [list [dict get $row bottom_rails] [lindex [dict get $row bounds] 0]]
}
set side_boxes [venda::route_channel $side_tracks $side_bundles {{PREN PREP}}]
lassign [dict get $side_boxes PREP] x1 low x2 high
venda::channel_shield VSS [list [expr {$x1 + $pitch}] $low [expr {$x2 + $pitch}] $high] \
    $side_tracks $side_bundles

# ============================================================================
# Neutralising capacitors, above the preamplifier pair
# ============================================================================

# The two MIM capacitors mirror each other about the axis of the pair.
# Each plate drops on Metal4 straight onto its rail of the pair's bundle:
# INP to the top plate and PREP to the bottom plate of the left one, INN
# and PREN likewise on the right.
proc cap_stack {x y} {
    # via3 and via2 on a Metal2 rail, Metal3 pad between
    venda::paint_box metal3 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    venda::paint_box via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    venda::paint_box via3 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

proc cap_draw {centre bottom side top_net bottom_net rails} {
    set plate [venda::nm $side]
    set x1 [expr {$centre - $plate / 2}]
    set x2 [expr {$x1 + $plate}]
    set y1 $bottom
    set y2 [expr {$y1 + $plate}]

    # plates
    venda::paint_box metal5 [expr {$x1 - 600}] [expr {$y1 - 600}] [expr {$x2 + 600}] [expr {$y2 + 600}]
    venda::paint_box mimcap $x1 $y1 $x2 $y2
    venda::paint_box mimcc [expr {$x1 + 400}] [expr {$y1 + 400}] [expr {$x2 - 400}] [expr {$y2 - 400}]
    venda::paint_box metal6 $x1 $y1 $x2 $y2

    # top plate out through TopMetal1, down to a Metal5 pad clear of the plate
    set pad_y1 [expr {$y2 + 2600}]
    set pad_y2 [expr {$pad_y1 + 2000}]
    venda::paint_box metal6 [expr {$centre - 1000}] [expr {$y2 - 100}] [expr {$centre + 1000}] $pad_y2
    venda::paint_box metal5 [expr {$centre - 1000}] $pad_y1 [expr {$centre + 1000}] $pad_y2
    venda::paint_box via5 [expr {$centre - 500}] [expr {$pad_y1 + 500}] [expr {$centre + 500}] [expr {$pad_y2 - 500}]

    # Metal4 drops beside the plate, top plate on the outer side
    set drop_top    [expr {$centre < 0 ? $x1 - 2000 : $x2 + 2000}]
    set drop_bottom $centre
    set pad_centre [expr {($pad_y1 + $pad_y2) / 2}]
    foreach {x net from} [list $drop_top $top_net $pad_centre $drop_bottom $bottom_net $y1] {
        lassign [dict get $rails $net] rail_low rail_high
        set rail_y [expr {($rail_low + $rail_high) / 2}]
        venda::paint_box metal4 [expr {$x - 200}] [expr {$rail_y - 200}] [expr {$x + 200}] [expr {$from + 200}]
        cap_stack $x $rail_y
    }
    venda::paint_box metal4 [expr {min($drop_top, $centre) - 200}] [expr {$pad_centre - 300}] \
        [expr {max($drop_top, $centre) + 200}] [expr {$pad_centre + 300}]
    venda::paint_box via4 [expr {$centre - 100}] [expr {$pad_centre - 100}] [expr {$centre + 100}] [expr {$pad_centre + 100}]
    venda::paint_box via4 [expr {$centre - 100}] [expr {$y1 - 400}] [expr {$centre + 100}] [expr {$y1 - 200}]
}

set pair_row [dict get $geometry pre_pair]
lassign [dict get $pair_row bounds] px1 - px2 py2
set axis [expr {($px1 + $px2) / 2}]
set offset [expr {[venda::nm $cap_side] / 2 + $cap_gap}]
set cap_bottom [expr {$py2 + $cap_lift}]
set pair_rails [dict get $pair_row rails]
cap_draw [expr {$axis - $offset}] $cap_bottom $cap_side INP PREP $pair_rails
cap_draw [expr {$axis + $offset}] $cap_bottom $cap_side INN PREN $pair_rails

# ============================================================================
# Ports and probe labels
# ============================================================================

set index 1
foreach net {INP INN} {
    lassign [dict get $pair_rails $net] bottom top
    venda::port_label $net metal2 $px1 $bottom $px2 $top $index
    incr index
}
foreach net {CLK PED DOUT VDD VSS} {
    venda::port_label $net metal3 {*}[dict get $boxes $net] $index
    incr index
}
foreach net {PREP PREN} {
    lassign [dict get $boxes $net] x1 y1 x2 y2
    box [venda::um $x1] [venda::um $y1] [venda::um $x2] [venda::um $y2]
    label $net c metal3
}

venda::cell_end sense_comparator
quit -noprompt
