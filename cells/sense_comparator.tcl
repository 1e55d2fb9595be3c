# ----------------------------------------------------------------------------
# sense_comparator.tcl    StrongARM comparator with NOR hold latch
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require venda

# ============================================================================
# Sizes in um
# ============================================================================

set pair_w        16.0
set pair_l        0.55
set pair_units    4
set latch_p_w     8.0
set latch_n_w     8.0
set latch_l       0.55
set switch_p_w    4.0
set switch_n_w    4.0
set switch_l      0.55
set tail_count    2

# spacing in nm
set row_gap          1000
set channel_gap      1000
set split_vdd_length 12880
set split_vss_length 8400

venda::cell_begin sense_comparator

# ============================================================================
# Rows, top down, right edges aligned
# ============================================================================

# Every row is mirrored about its centre with the nets of one side swapped
# for the other (P and Q, X and Y, QN and QL, SN1 and SN2), in its islands
# and around X, Y, P and Q in its rail order, so each side of the
# comparator meets the same neighbours. The two stages of the tail clock
# delay (U from CLKB to CLKX, V from CLKX to CLKT) have no mirror partner,
# so they take the ends of both switch rows, where they leave the mirror
# of the islands between intact. The keeper K has no partner either and
# sits between the two tail islands at the centre of the PMOS switch row.

# Role B of the PMOS latch names its source Q as drain, because an island
# of B must face the other way from one of A. Only then does each net of A
# see the mirror of what its partner in B sees at every island gap, which
# the middle dummy completes. The NMOS latch has one source net, so it is
# drawn as a pair with VSS as tail and every drain toward the row end.

# The NMOS switch row puts VSS on its first rail and CLKB between P and Q.
# Magic couples the last rail of the NMOS latch (Y) to the first rail of
# this row across the open channel, 0.15 fF more than X, so that rail must
# be a supply. CLKB drives all four resets and keeps P and Q apart.

# QN also drives the output stage O, whose gate straps run beside DOUT and
# the supply in both switch rows. These straps give QN about 3.3 fF more
# to DOUT and 2 fF more to each supply than QL has. QN therefore
# takes the last rail of both switch rows, beside only the ring, and QL the
# rail under VSS in the PMOS row and under DOUT in the NMOS row. Rails two
# apart couple by less than 0.05 fF, so only the nearest rail counts.

# The pair's bundle starts and ends on VDD with the tail in the middle, so
# INP and INN, and P and Q, meet mirrored neighbours. With VDD beside INN
# only, Magic extracted 8.8 fF from INP to VDD against 14.1 fF from INN.
set tail_half [string repeat T [expr {$tail_count / 2}]]
set rows [list \
    pair [list venda::diff_pair -type pmos -w $pair_w -l $pair_l -units $pair_units \
        -inputs {INP INN} -drains {P Q} -tail S -group pair \
        -rails {VDD P INP S INN Q VDD}] \
    latch_p [list venda::finger_array -type pmos -w $latch_p_w -l $latch_l \
        -pattern DDABDBADD -group latch_p -uniform 1 -rails {X P VDD Q Y} \
        -nets {A {gate Y drain X source P} B {gate X drain Q source Y}}] \
    switch_p [list venda::finger_array -type pmos -w $switch_p_w -l $switch_l \
        -pattern "UCEF${tail_half}K${tail_half}HGOV" -matched 0 -uniform 1 \
        -rails {CLKT CLKX CLK CLKB S DOUT VSS QL SN1 Y VDD X SN2 QN} \
        -nets {
            T {gate CLKT drain S    source VDD}
            K {gate VSS  drain S    source VDD}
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
        -pattern UCABPXYQKJOV -matched 0 -uniform 1 \
        -rails {VSS CLKT CLK CLKX DOUT QL X P CLKB Q Y QN} \
        -nets {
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

set right 0
set top 0
set geometry [dict create]
set bundles {}
foreach {name command} $rows {
    set row [venda::place $command $right $top ne]
    dict set geometry $name $row
    lappend bundles [list [dict get $row rails] $right]
    set top [expr {[lindex [dict get $row bounds] 1] - $row_gap}]
}

# ============================================================================
# Channel, below the pair and left of the other rows
# ============================================================================

# X, P, Q and Y take neighbouring tracks, so P lies beside X and Q beside
# Y. Their rails all run out to the track of Y and cross the same tracks,
# and the pair's rails pass under every track. A VSS shield two slots out
# on each side gives X and Y the same outer neighbour. Without them, Magic
# extracted 0.9 fF more from Y to the S track and 0.7 fF more from X to
# the ring of the NMOS switch row.

# QL and QN take neighbouring tracks with a VDD shield beyond QL. Beyond
# QN lies a split slot, a VDD piece at the top and a VSS piece across the
# VSS rail of the NMOS switch row, then a full VDD shield. The piece
# lengths trim the supply coupling of QN to that of QL and were set from
# the Magic extraction. CLKX, CLK and DOUT take the right end of the
# channel, which shortens the DOUT rail beside QL and keeps the clock
# rails beyond it out of the channel where DOUT is absent.
set order {VSS VDD "" QL QN "" "" CLKT CLKB S "" "" Y Q P X "" "" CLKX CLK DOUT}
set pitch [expr {[venda::style track_width] + [venda::style track_space]}]
set lefts [lmap name {latch_p switch_p latch_n switch_n} {
    lindex [dict get $geometry $name bounds] 0
}]
set channel_right [expr {[tcl::mathfunc::min {*}$lefts] - $channel_gap}]
set channel_width [expr {[llength $order] * $pitch - [venda::style track_space]}]
set tracks [venda::channel_tracks $order [expr {$channel_right - $channel_width}]]
set boxes [venda::route_channel $tracks $bundles {{X P Q Y} {QN QL}}]

# shields
foreach {supply net step} {VSS Y -2 VSS X 2 VDD QL -1 VDD QN 2} {
    lassign [dict get $boxes $net] x1 low x2 high
    set shift [expr {$step * $pitch}]
    venda::channel_shield $supply [list [expr {$x1 + $shift}] $low [expr {$x2 + $shift}] $high] \
        $tracks $bundles
}

# split shield beside QN
lassign [dict get $boxes QN] x1 low x2 high
set x1 [expr {$x1 + $pitch}]
set x2 [expr {$x2 + $pitch}]
lassign [dict get $geometry switch_n rails VSS] bottom top
set centre [expr {($bottom + $top) / 2}]
set half [expr {$split_vss_length / 2}]
venda::channel_shield VDD [list $x1 [expr {$high - $split_vdd_length}] $x2 $high] $tracks $bundles
venda::channel_shield VSS [list $x1 [expr {$centre - $half}] $x2 [expr {$centre + $half}]] \
    $tracks $bundles

# ============================================================================
# Ports
# ============================================================================

set pair_bounds [dict get $geometry pair bounds]
set index 1
foreach net {INP INN} {
    lassign [dict get $geometry pair rails $net] bottom top
    venda::port_label $net metal2 [lindex $pair_bounds 0] $bottom [lindex $pair_bounds 2] $top $index
    incr index
}
foreach net {CLK DOUT VDD VSS} {
    venda::port_label $net metal3 {*}[dict get $boxes $net] $index
    incr index
}

venda::cell_end sense_comparator
quit -noprompt
