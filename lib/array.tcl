# ----------------------------------------------------------------------------
# array.tcl    Two-column CIM array with its row drivers
# ----------------------------------------------------------------------------

namespace eval venda {
    # driver region in nm, u measured outwards from the array edge
    variable driver [dict create \
        near        1400 \
        far         3700 \
        pitch       890  \
        n_row       {1100 2100} \
        p_row       {2900 4900} \
        vss_rail    {200 450} \
        vdd_rail    {5100 5400} \
        rail_start  700  \
        input_y     880  \
        link_y      2500 \
        landing_u   600  \
        off_u       830  \
        vss_u       7200 \
        vdd_u       7800 \
        tie_u       6500 \
        width       8100 \
    ]
}

proc venda::drv {name} {
    variable driver
    return [dict get $driver $name]
}

# Heights of the NMOS and PMOS rows, their middles and the rails, set in
# the caller's scope.
proc venda::row_levels {} {
    uplevel 1 {
        lassign [drv n_row] n_low n_high
        lassign [drv p_row] p_low p_high
        set n_mid [expr {($n_low + $n_high) / 2}]
        set p_mid [expr {($p_low + $p_high) / 2}]
        lassign [drv vss_rail] vss_low vss_high
        lassign [drv vdd_rail] vdd_low vdd_high
    }
}

# ============================================================================
# Row driver
# ============================================================================

# One buffer of two equal inverters at u0 (its output contact), drawn in the
# current frame. Contacts from the array side: output Y, shared supply,
# inner node AN. The input gate is contacted below the NMOS row, the inner
# node crosses over in the gap between the rows. Returns the input and
# output contact positions.
proc venda::buffer {u0} {
    set pitch [drv pitch]
    set k0 $u0
    set k1 [expr {$u0 + $pitch}]
    set k2 [expr {$u0 + 2 * $pitch}]
    set g2 [expr {$u0 + $pitch / 2}]
    set g1 [expr {$u0 + 3 * $pitch / 2}]
    row_levels
    set link_y [drv link_y]

    gate_rows [list $k0 $k1 $k2] {Y VSS AN} {Y VDD AN}
    gate_poly $g1 input
    gate_poly $g2 link

    # straps: output, inner node with its crossover, supplies to the rails
    strap $k0 [expr {$n_mid - 130}] [expr {$p_mid + 130}]
    strap $k2 [expr {$n_mid - 130}] [expr {$p_mid + 130}]
    cell_box metal1 [expr {$g2 - 130}] [expr {$link_y - 130}] [expr {$k2 + 130}] [expr {$link_y + 130}]
    strap $k1 $vss_low [expr {$n_mid + 130}]
    strap $k1 [expr {$p_mid - 130}] $vdd_high

    # n-well tie under the VDD rail
    cell_box nsubdiff [expr {$k1 - 250}] [expr {$vdd_low + 10}] [expr {$k1 + 250}] [expr {$vdd_high + 10}]
    cell_contact nsubdiffcont $k1 [expr {($vdd_low + $vdd_high) / 2 + 10}]

    return [dict create input [list $g1 [drv input_y]] output $k0]
}

# Rails, ties and n-well of one driver row. The supply lines of the region
# are drawn once for the whole column by the caller.
proc venda::driver_row {with_buffers} {
    lassign [drv vss_rail] vss_low vss_high
    lassign [drv vdd_rail] vdd_low vdd_high
    set tie_u [drv tie_u]
    cell_box metal1 [drv rail_start] $vss_low [expr {[drv vss_u] + 150}] $vss_high
    cell_via [drv vss_u] [expr {($vss_low + $vss_high) / 2}]
    cell_box psubdiff [expr {$tie_u - 300}] [expr {$vss_low - 75}] [expr {$tie_u + 300}] [expr {$vss_high + 75}]
    cell_contact psubdiffcont $tie_u [expr {($vss_low + $vss_high) / 2}]
    if {$with_buffers} {
        cell_box metal1 [expr {[drv near] - 130}] $vdd_low [expr {[drv vdd_u] + 150}] $vdd_high
        cell_via [drv vdd_u] [expr {($vdd_low + $vdd_high) / 2}]
        set far_end [expr {[drv far] + 2 * [drv pitch] + 150 + 310}]
        lassign [drv p_row] p_low p_high
        cell_box nwell [expr {[drv near] - 150 - 310}] [expr {$p_low - 310}] $far_end [expr {$vdd_high + 250}]
    }
}

# ============================================================================
# Array
# ============================================================================

# Draws the array with its lower left corner at the origin. Rows from the
# bottom: edge, the two rows of the half cell, the pedestal rows, the data
# rows and the other edge. Returns the port geometry.
proc venda::cim_array {args} {
    variable frame
    set defaults [list -rows 16 -pedestals 4]
    array set opt [parse_options cim_array $defaults $args]
    set rows $opt(-rows)
    set pedestals $opt(-pedestals)
    foreach key {-rows -pedestals} {
        if {![string is integer -strict $opt($key)] || $opt($key) < 1} {
            error "cim_array: $key must be a whole number of 1 or more"
        }
    }
    set height [bit height]
    set cell_w [bit width]
    set left   [drv width]
    set mirror [expr {$left + 2 * $cell_w}]

    # row list, bottom first: kind, compute, reference, data index
    set plan {}
    lappend plan [list edge off off ""]
    lappend plan [list lower off HALF ""]
    lappend plan [list upper off HALF ""]
    for {set index [expr {$pedestals - 1}]} {$index >= 0} {incr index -1} {
        lappend plan [list pedestal PED PED $index]
    }
    for {set index [expr {$rows - 1}]} {$index >= 0} {incr index -1} {
        lappend plan [list data RWL$index RWLR$index $index]
    }
    lappend plan [list edge off off ""]

    set ports [dict create]
    set inputs [dict create]
    set y 0
    foreach entry $plan {
        lassign $entry kind compute reference index
        switch -- $kind {
            edge     { set kinds {replica replica} }
            lower    { set kinds {replica lower} }
            upper    { set kinds {replica upper} }
            pedestal { set kinds {replica replica} }
            data     { set kinds {bit replica} }
        }
        set compute_roles   [expr {$compute eq "off" ? {D D} : {A B}}]
        set reference_roles [expr {$reference eq "off" ? {D D} : {A B}}]
        bitcell_row $left $y [lindex $kinds 0] 0 compute {*}$compute_roles
        bitcell_row $mirror $y [lindex $kinds 1] 1 reference {*}$reference_roles
        if {$kind eq "lower"} {
            half_link $mirror $y 1
        }

        # drivers, compute side mirrored about the array edge
        foreach {side x0 flip net} [list compute $left 1 $compute reference $mirror 0 $reference] {
            set frame [list $x0 $y $flip]
            set buffers [expr {$net ne "off" && !($kind eq "upper")}]
            driver_row $buffers
            if {$net eq "off"} {
                tie_off
                continue
            }
            if {$kind eq "upper"} {
                continue
            }
            set near [buffer [drv near]]
            route_output $near [bit rwl_y]
            dict lappend inputs $net [list $side $y [dict get $near input]]
            if {$kind eq "lower"} {
                # one HALF buffer drives both rows of the half cell
                set u 300
                cell_box metal1 [expr {$u - 130}] [expr {[bit rwl_y] - 130}] [expr {$u + 130}] \
                    [expr {$height + [bit rwl_y] + 130}]
                cell_box metal1 0 [expr {$height + [bit rwl_y] - 130}] [expr {$u + 130}] \
                    [expr {$height + [bit rwl_y] + 130}]
            }
            if {$kind eq "data" && $side eq "compute"} {
                set far [buffer [drv far]]
                route_far_output $far [bit wwl_y]
                dict lappend inputs WWL$index [list $side $y [dict get $far input]]
            }
        }
        incr y $height
    }
    set top $y

    # supply lines of both driver regions, down to the buses
    set bus [dict create VSS -800 VDD -1600 PED -2400]
    foreach {x0 flip} [list $left 1 $mirror 0] {
        set frame [list $x0 0 $flip]
        foreach {u net} [list [drv vss_u] VSS [drv vdd_u] VDD] {
            column_drop $u [dict get $bus $net] $top
        }
    }

    # array lines down to the buses: both VSS lines, VDD, and the write
    # bitlines of the reference column
    set frame [list $left 0 0]
    column_drop [bit vss_x] [dict get $bus VSS] 0
    column_drop [bit vdd_x] [dict get $bus VDD] 0
    set frame [list $mirror 0 1]
    lassign [bit contacts] c0 c1 c2 c3 c4
    foreach u [list [bit vss_x] $c0 $c4] {
        column_drop $u [dict get $bus VSS] 0
    }

    # inputs shared by several buffers, joined on Metal2 per side
    set ports [dict create]
    dict for {net list} $inputs {
        foreach side {compute reference} {
            set points [lmap item $list {
                if {[lindex $item 0] ne $side} continue
                set item
            }]
            if {[llength $points] == 0} {
                continue
            }
            set frame [list [expr {$side eq "compute" ? $left : $mirror}] 0 \
                [expr {$side eq "compute"}]]
            lassign [lindex $points 0 2] u input_y
            set low ""
            set high ""
            foreach item $points {
                set y [expr {[lindex $item 1] + $input_y}]
                if {[llength $points] > 1 || $net eq "PED"} {
                    cell_via $u $y
                }
                set low  [expr {$low eq "" ? $y : min($low, $y)}]
                set high [expr {$high eq "" ? $y : max($high, $y)}]
            }
            if {$net eq "PED"} {
                column_drop $u [dict get $bus PED] [expr {$high + 150}] [expr {$low - 150}]
            } elseif {[llength $points] > 1} {
                cell_box metal2 [expr {$u - 150}] [expr {$low - 150}] [expr {$u + 150}] [expr {$high + 150}]
            }
            dict set ports $net [list $frame $u $low]
        }
    }

    # write driver below the buses
    lassign [bit contacts] c0 c1 c2 c3 c4
    set writer [write_driver -8400 [expr {$left + $c0}] [expr {$left + $c4}] \
        [dict get $bus VSS] [dict get $bus VDD]]

    # buses on Metal3 across the whole width
    set frame [list 0 0 0]
    set right [expr {$mirror + [drv width]}]
    dict for {net y} $bus {
        cell_box metal3 0 [expr {$y - 200}] $right [expr {$y + 200}]
    }

    return [dict create top $top left $left mirror $mirror right $right \
        ports $ports plan $plan bus $bus writer $writer]
}

# A Metal2 line at u from the top of its span down to a bus, with a Via2
# there. The line starts at the row edge unless its own top is given.
proc venda::column_drop {u bus_y top {bottom ""}} {
    if {$bottom eq ""} {
        set bottom 0
    }
    cell_box metal2 [expr {$u - 150}] [expr {$bus_y - 200}] [expr {$u + 150}] $top
    cell_box via2 [expr {$u - 100}] [expr {$bus_y - 100}] [expr {$u + 100}] [expr {$bus_y + 100}]
}

# Read word line of a row whose port stays off, tied to the VSS rail.
proc venda::tie_off {} {
    set u [drv off_u]
    set rwl_y [bit rwl_y]
    lassign [drv vss_rail] vss_low vss_high
    cell_box metal1 0 [expr {$rwl_y - 130}] [expr {$u + 130}] [expr {$rwl_y + 130}]
    cell_box metal1 [expr {$u - 130}] $vss_low [expr {$u + 130}] [expr {$rwl_y + 130}]
}

# Output of the buffer next to the array, on Metal1 at the row's word line.
proc venda::route_output {buffer y} {
    set u [dict get $buffer output]
    cell_box metal1 0 [expr {$y - 130}] [expr {$u + 130}] [expr {$y + 130}]
}

# Output of the outer buffer, over the inner one on Metal2.
proc venda::route_far_output {buffer y} {
    set u [dict get $buffer output]
    set landing [drv landing_u]
    cell_via $u $y
    cell_box metal2 [expr {$landing - 150}] [expr {$y - 150}] [expr {$u + 150}] [expr {$y + 150}]
    cell_via $landing $y
    cell_box metal1 0 [expr {$y - 130}] [expr {$landing + 150}] [expr {$y + 130}]
}

# Port label on a box given in the coordinates of a frame.
proc venda::frame_label {frame name layer u1 y1 u2 y2 index} {
    lassign $frame x0 y0 flip
    if {$flip} {
        set x1 [expr {$x0 - $u2}]
        set x2 [expr {$x0 - $u1}]
    } else {
        set x1 [expr {$x0 + $u1}]
        set x2 [expr {$x0 + $u2}]
    }
    port_label $name $layer $x1 [expr {$y0 + $y1}] $x2 [expr {$y0 + $y2}] $index
}

# Array cell with every port labelled.
proc venda::cim_array_cell {name rows pedestals} {
    cell_begin $name
    set geometry [cim_array -rows $rows -pedestals $pedestals]
    set top [dict get $geometry top]
    set left [dict get $geometry left]
    set mirror [dict get $geometry mirror]
    set index 1

    # bitlines at the top of the array
    foreach {net x0 flip} [list RBL $left 0 RBLR $mirror 1] {
        set u [bit bitline_x]
        frame_label [list $x0 0 $flip] $net metal2 [expr {$u - 150}] [expr {$top - 300}] \
            [expr {$u + 150}] $top $index
        incr index
    }

    # word line inputs on their buffer contacts, in port order
    set names {}
    foreach prefix {RWL RWLR WWL} {
        for {set row 0} {$row < $rows} {incr row} {
            lappend names $prefix$row
        }
    }
    lappend names HALF
    foreach net $names {
        lassign [dict get $geometry ports $net] frame u y
        frame_label $frame $net metal1 [expr {$u - 130}] [expr {$y - 130}] [expr {$u + 130}] \
            [expr {$y + 130}] $index
        incr index
    }

    # write driver inputs
    set writer [dict get $geometry writer]
    set input_y [expr {[dict get $writer y0] + [drv input_y]}]
    foreach net {WE DIN} {
        set u [dict get $writer [string tolower $net]]
        port_label $net metal1 [expr {$u - 130}] [expr {$input_y - 130}] [expr {$u + 130}] \
            [expr {$input_y + 130}] $index
        incr index
    }

    # buses
    set right [dict get $geometry right]
    foreach net {PED VDD VSS} {
        set y [dict get $geometry bus $net]
        port_label $net metal3 0 [expr {$y - 200}] $right [expr {$y + 200}] $index
        incr index
    }
    cell_end $name
    return $geometry
}

# Gate contact below the NMOS row, with a pad large enough for a via.
proc venda::input_contact {u} {
    set y [drv input_y]
    cell_box poly [expr {$u - 150}] [expr {$y - 150}] [expr {$u + 150}] [expr {$y + 150}]
    cell_contact polycont $u $y
    cell_box metal1 [expr {$u - 130}] [expr {$y - 180}] [expr {$u + 130}] [expr {$y + 180}]
}

# ============================================================================
# Write driver
# ============================================================================

# Row pair of a logic gate: diffusions from the first to the last contact
# position, and contacts where a row lists a net.
proc venda::gate_rows {positions n_nets p_nets} {
    lassign [drv n_row] n_low n_high
    lassign [drv p_row] p_low p_high
    set first [tcl::mathfunc::min {*}$positions]
    set last  [tcl::mathfunc::max {*}$positions]
    cell_box ndiff [expr {$first - 150}] $n_low [expr {$last + 150}] $n_high
    cell_box pdiff [expr {$first - 150}] $p_low [expr {$last + 150}] $p_high
    foreach u $positions n $n_nets p $p_nets {
        if {$n ne ""} {
            cell_contact ndiffc $u [expr {($n_low + $n_high) / 2}]
        }
        if {$p ne ""} {
            cell_contact pdiffc $u [expr {($p_low + $p_high) / 2}]
        }
    }
}

# Gate poly across both rows, contacted below the NMOS row (input) or in
# the gap between the rows (link).
proc venda::gate_poly {u kind} {
    lassign [drv n_row] n_low n_high
    lassign [drv p_row] p_low p_high
    if {$kind eq "input"} {
        cell_box poly [expr {$u - 65}] [expr {[drv input_y] - 150}] [expr {$u + 65}] [expr {$p_high + 180}]
        input_contact $u
    } else {
        set y [drv link_y]
        cell_box poly [expr {$u - 65}] [expr {$n_low - 180}] [expr {$u + 65}] [expr {$p_high + 180}]
        cell_box poly [expr {$u - 150}] [expr {$y - 150}] [expr {$u + 150}] [expr {$y + 150}]
        cell_contact polycont $u $y
    }
}

# Vertical Metal1 strap at u between two heights.
proc venda::strap {u low high} {
    cell_box metal1 [expr {$u - 130}] $low [expr {$u + 130}] $high
}

# NAND of A and B followed by an inverter, drawn from its output contact
# at u0 in the direction given (1 or -1). Returns the contact positions.
proc venda::nand_inverter {u0 direction} {
    set pitch [drv pitch]
    foreach name {k0 g_inv k1 g_b k2 g_a k3} step {0 1 2 3 4 5 6} {
        set $name [expr {$u0 + $direction * $step * $pitch / 2}]
    }
    row_levels
    set link_y [drv link_y]

    # the series node between A and B takes no contact
    gate_rows [list $k0 $k1 $k2 $k3] {Y VSS "" TN} {Y VDD TN VDD}
    gate_poly $g_inv link
    gate_poly $g_b input
    gate_poly $g_a input

    strap $k0 [expr {$n_mid - 130}] [expr {$p_mid + 130}]
    strap $k1 $vss_low [expr {$n_mid + 130}]
    strap $k1 [expr {$p_mid - 130}] $vdd_high
    strap $k3 [expr {$p_mid - 130}] $vdd_high
    strap $k3 [expr {$n_mid - 130}] [expr {$link_y + 130}]
    strap $k2 [expr {$link_y - 130}] [expr {$p_mid + 130}]
    set low  [expr {min($g_inv, $k3) - 130}]
    set high [expr {max($g_inv, $k3) + 130}]
    cell_box metal1 $low [expr {$link_y - 130}] $high [expr {$link_y + 130}]

    cell_box nsubdiff [expr {$k1 - 250}] [expr {$vdd_low + 10}] [expr {$k1 + 250}] [expr {$vdd_high + 10}]
    cell_contact nsubdiffcont $k1 [expr {($vdd_low + $vdd_high) / 2 + 10}]
    return [dict create output $k0 a $g_a b $g_b]
}

# Inverter with its supply contact at u0 and its output toward larger u.
# The output is brought down to the input level for the next gate.
proc venda::inverter {u0} {
    set pitch [drv pitch]
    set k1 $u0
    set g  [expr {$u0 + $pitch / 2}]
    set k0 [expr {$u0 + $pitch}]
    row_levels

    gate_rows [list $k1 $k0] {VSS Y} {VDD Y}
    gate_poly $g input
    strap $k1 $vss_low [expr {$n_mid + 130}]
    strap $k1 [expr {$p_mid - 130}] $vdd_high
    strap $k0 [expr {[drv input_y] - 130}] [expr {$p_mid + 130}]
    cell_box nsubdiff [expr {$k1 - 250}] [expr {$vdd_low + 10}] [expr {$k1 + 250}] [expr {$vdd_high + 10}]
    cell_contact nsubdiffcont $k1 [expr {($vdd_low + $vdd_high) / 2 + 10}]
    return [dict create output $k0 input $g]
}

# Write driver below the compute column: WBL = DIN and WBLB = not DIN
# while WE is high. Coordinates are absolute x and y from y0 up.
proc venda::write_driver {y0 wbl_x wblb_x vss_bus vdd_bus} {
    variable frame
    set frame [list 0 $y0 0]
    set first  4400
    set middle 7600
    set last   9000
    set out_y  3000
    set we_y   -300
    lassign [drv vss_rail] vss_low vss_high
    lassign [drv vdd_rail] vdd_low vdd_high
    set input_y [drv input_y]
    set vss_stub 3600
    set vdd_stub 3000
    set tie 12900

    set true   [nand_inverter $first 1]
    set invert [inverter $middle]
    set false  [nand_inverter [expr {$last + 3 * [drv pitch]}] -1]

    # DIN to the first NAND and the inverter, DINB on Metal1 to the second
    set din_u [dict get $true a]
    set inv_u [dict get $invert input]
    cell_via $din_u $input_y
    cell_via $inv_u $input_y
    cell_box metal2 [expr {$din_u - 150}] [expr {$input_y - 150}] [expr {$inv_u + 150}] [expr {$input_y + 150}]
    set dinb_u [dict get $invert output]
    cell_box metal1 [expr {$dinb_u - 130}] [expr {$input_y - 130}] [expr {[dict get $false a] + 130}] \
        [expr {$input_y + 130}]

    # WE to both NANDs, below the row
    set we_left  [dict get $true b]
    set we_right [dict get $false b]
    foreach u [list $we_left $we_right] {
        cell_via $u $input_y
        cell_box metal2 [expr {$u - 150}] [expr {$we_y - 150}] [expr {$u + 150}] [expr {$input_y + 150}]
    }
    cell_box metal2 [expr {$we_left - 150}] [expr {$we_y - 150}] [expr {$we_right + 150}] [expr {$we_y + 150}]

    # outputs to the write bitlines, which come down to meet them
    foreach output [list [dict get $true output] [dict get $false output]] line [list $wbl_x $wblb_x] {
        cell_via $output $out_y
        set low  [expr {min($output, $line) - 150}]
        set high [expr {max($output, $line) + 150}]
        cell_box metal2 $low [expr {$out_y - 150}] $high [expr {$out_y + 150}]
        cell_box metal2 [expr {$line - 150}] [expr {$out_y - 150}] [expr {$line + 150}] [expr {-$y0}]
    }

    # rails, ties and well
    cell_box metal1 [expr {$vdd_stub - 150}] $vss_low [expr {$tie + 300}] $vss_high
    cell_box metal1 [expr {$vdd_stub - 150}] $vdd_low [expr {[dict get $false output] + 130}] $vdd_high
    cell_box psubdiff [expr {$tie - 300}] [expr {$vss_low - 75}] [expr {$tie + 300}] [expr {$vss_high + 75}]
    cell_contact psubdiffcont $tie [expr {($vss_low + $vss_high) / 2}]
    lassign [drv p_row] p_low p_high
    cell_box nwell [expr {$first - 460}] [expr {$p_low - 310}] \
        [expr {[dict get $false output] + 460}] [expr {$vdd_high + 250}]

    # rails up to the buses
    foreach {u rail bus} [list $vss_stub $vss_low $vss_bus $vdd_stub $vdd_low $vdd_bus] {
        set rail_y [expr {$rail + 125}]
        cell_via $u $rail_y
        cell_box metal2 [expr {$u - 150}] [expr {$rail_y - 150}] [expr {$u + 150}] [expr {$bus - $y0 + 200}]
        cell_box via2 [expr {$u - 100}] [expr {$bus - $y0 - 100}] [expr {$u + 100}] [expr {$bus - $y0 + 100}]
    }
    return [dict create din $din_u we $we_left y0 $y0]
}
