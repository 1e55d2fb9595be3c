# ----------------------------------------------------------------------------
# cascode_bias.tcl    Cascode gate bias VB of the read-out mirrors
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require venda

# ============================================================================
# Sizes in um
# ============================================================================

set diode_w       10.0
set diode_l       8.0
set decap_w       10.0
set decap_l       10.0
set load_w        1.0
set load_l        13.0
set load_segments 6

# spacing in nm
set row_gap     1000
set channel_gap 1000

venda::cell_begin cascode_bias

# ============================================================================
# Load resistor, VB to VSS, about 20 kohm
# ============================================================================

set load [venda::rppd_array -w $load_w -l $load_l \
    -pattern "D[string repeat A $load_segments]D" -nets {A {VB VSS}} \
    -bulk VSS -rails {VB VSS}]
lassign [dict get $load bounds] - - load_x2 load_y2

# ============================================================================
# PMOS rows, right of the channel, top down
# ============================================================================

set pitch [expr {[venda::style track_width] + [venda::style track_space]}]
set channel_width [expr {3 * $pitch - [venda::style track_space]}]
set channel_left  [expr {$load_x2 + $channel_gap}]
set rows_left     [expr {$channel_left + $channel_width + $channel_gap}]

# The decoupling device is inverted, because VB sits 0.85 V to 0.93 V
# below its source, drain and well on VDD.
set rows [list \
    decap [list venda::finger_array -type pmos -w $decap_w -l $decap_l \
        -pattern C -matched 0 -rails {VB VDD} \
        -nets {C {gate VB drain VDD source VDD}}] \
    diode [list venda::finger_array -type pmos -w $diode_w -l $diode_l \
        -pattern P -matched 0 -rails {VB VDD} \
        -nets {P {gate VB drain VB source VDD}}] \
]

set top $load_y2
set bundles [list [list [dict get $load bottom_rails] $load_x2] \
    [list [dict get $load top_rails] $load_x2]]
foreach {name command} $rows {
    set row [venda::place $command $rows_left $top nw]
    lappend bundles [list [dict get $row rails] $rows_left]
    set top [expr {[lindex [dict get $row bounds] 1] - $row_gap}]
}

# ============================================================================
# Channel
# ============================================================================

# VSS takes the track nearest the load and VDD the one nearest the rows,
# so no Metal2 run from one side crosses a run from the other.
set tracks [venda::channel_tracks {VSS VB VDD} $channel_left]
set boxes [venda::route_channel $tracks $bundles]

# ============================================================================
# Ports
# ============================================================================

set index 1
foreach net {VDD VB VSS} {
    venda::port_label $net metal3 {*}[dict get $boxes $net] $index
    incr index
}

venda::cell_end cascode_bias
quit -noprompt
