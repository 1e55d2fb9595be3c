# ----------------------------------------------------------------------------
# finger_array.tcl    Dummy-ended rows of single-gate matched islands
# ----------------------------------------------------------------------------

namespace eval venda {}

# Every island carries its own source and drain contacts, so SA = SB holds
# for each one and dummies share the pitch of the matched islands. A row
# faces its rail bundle: straps run from the row across the bundle on
# Metal1 and drop a via on the rail of their net.

# ============================================================================
# Options
# ============================================================================

proc venda::parse_options {caller defaults arguments} {
    array set options $defaults
    foreach {key value} $arguments {
        if {![info exists options($key)]} {
            error "$caller: unknown option $key"
        }
        set options($key) $value
    }
    return [array get options]
}

proc venda::row_defaults {} {
    return [list \
        -type    pmos \
        -w       4.0 \
        -l       2.0 \
        -sa      [expr {[style sa_default] / 1000.0}] \
        -space   [expr {[style island_space_default] / 1000.0}] \
        -pattern "" \
        -nets    {} \
        -supply  "" \
        -group   "" \
        -matched 1 \
        -uniform 0 \
    ]
}

# Checked row geometry in nm, with the nets of every island.
proc venda::row_plan {options} {
    array set opt $options
    set type $opt(-type)
    if {$type ni {pmos nmos}} {
        error "finger_array: type must be pmos or nmos, not $type"
    }
    if {$opt(-supply) eq ""} {
        set opt(-supply) [expr {$type eq "pmos" ? "VDD" : "VSS"}]
    }
    foreach key {-matched -uniform} {
        if {![string is boolean -strict $opt($key)]} {
            error "finger_array: $key must be 0 or 1, not $opt($key)"
        }
    }
    set matched [expr {!!$opt(-matched)}]
    set pattern $opt(-pattern)
    if {$matched} {
        if {$opt(-group) eq ""} {
            error "finger_array: a group name is required"
        }
        if {![regexp {^D+[A-CE-Z](.*[A-CE-Z])?D+$} $pattern] || ![regexp {^[A-Z]+$} $pattern]} {
            error "finger_array: pattern $pattern needs dummies at both ends and roles between"
        }
    } elseif {![regexp {^[A-Z]*[A-CE-Z][A-Z]*$} $pattern]} {
        error "finger_array: pattern $pattern needs at least one role and only capital letters"
    }

    set width  [nm $opt(-w)]
    set length [nm $opt(-l)]
    set sa     [nm $opt(-sa)]
    set space  [nm $opt(-space)]

    set cont  [rule cont_size]
    set inset [style gate_strip_inset]
    set sa_min [expr {[rule diffcont_gate_space] + $cont + [rule cont_active_enc]}]
    if {$sa < $sa_min} {
        error "finger_array: SA of $sa nm is under the contacted minimum of $sa_min nm"
    }
    set length_min [expr {2 * $inset + [rule via1_size] + 2 * [rule m1_via1_enc]}]
    if {$length < $length_min} {
        error "finger_array: L of $length nm is under the strapped minimum of $length_min nm"
    }
    if {$width < 2 * [rule cont_active_enc] + $cont} {
        error "finger_array: W of $width nm cannot hold a contact"
    }
    if {$space < [rule act_space]} {
        error "finger_array: island space of $space nm is under [rule act_space] nm"
    }

    set count [string length $pattern]
    set islands {}
    for {set index 0} {$index < $count} {incr index} {
        set role [string index $pattern $index]
        if {$role eq "D"} {
            lassign [list $opt(-supply) $opt(-supply) $opt(-supply)] gate drain source
        } else {
            if {![dict exists $opt(-nets) $role]} {
                error "finger_array: role $role has no nets"
            }
            set gate   [dict get $opt(-nets) $role gate]
            set drain  [dict get $opt(-nets) $role drain]
            set source [dict get $opt(-nets) $role source]
        }
        set flipped [expr {2 * $index + 1 > $count}]
        lappend islands [dict create index $index role $role gate $gate \
            left [expr {$flipped ? $drain : $source}] \
            right [expr {$flipped ? $source : $drain}] flipped $flipped]
    }

    set island [expr {2 * $sa + $length}]
    set pitch  [expr {$island + $space}]
    return [dict create type $type supply $opt(-supply) group $opt(-group) \
        matched $matched uniform [expr {!!$opt(-uniform)}] \
        width $width length $length sa $sa island $island pitch $pitch \
        count $count islands $islands \
        row_width [expr {($count - 1) * $pitch + $island}] \
        reach [expr {[rule polycont_active_space] + [style gate_cont_height] + [rule cont_poly_enc]}]]
}

proc venda::row_nets {plan} {
    set nets {}
    foreach item [dict get $plan islands] {
        foreach key {gate left right} {
            set net [dict get $item $key]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# ============================================================================
# Rails
# ============================================================================

# Rails stacked downwards from a top edge, one per net.
proc venda::rail_bundle {nets top} {
    set rails [dict create]
    foreach net $nets {
        set bottom [expr {$top - [style rail_width]}]
        dict set rails $net [list $bottom $top]
        set top [expr {$bottom - [style rail_space]}]
    }
    return $rails
}

proc venda::rails_span {rails} {
    set low {}
    set high {}
    dict for {net span} $rails {
        lappend low [lindex $span 0]
        lappend high [lindex $span 1]
    }
    return [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
}

# ============================================================================
# One row
# ============================================================================

# The row starts at x and its rail-facing active edge lies at edge. With
# facing down the rails lie below the row, with facing up above it.
proc venda::finger_row {plan x edge facing rails} {
    set sign [expr {$facing eq "down" ? -1 : 1}]
    set width  [dict get $plan width]
    set length [dict get $plan length]
    set sa     [dict get $plan sa]
    set island [dict get $plan island]
    set pitch  [dict get $plan pitch]
    set type   [dict get $plan type]
    set diff   [expr {$type eq "pmos" ? "pdiff" : "ndiff"}]
    set diffc  [expr {$type eq "pmos" ? "pdiffc" : "ndiffc"}]
    set cont   [rule cont_size]
    set strip  [style sd_strip_width]
    set inset  [style gate_strip_inset]
    set enclose [rule cont_active_enc]

    set cont_near [rule polycont_active_space]
    set cont_far  [expr {$cont_near + [style gate_cont_height]}]
    set reach     [dict get $plan reach]

    # rail centres as offsets from the facing edge, toward the rails
    set rail_offset [dict create]
    dict for {net span} $rails {
        set centre [expr {([lindex $span 0] + [lindex $span 1]) / 2}]
        set offset [expr {$sign * ($centre - $edge)}]
        if {$offset < $reach + [style rail_gap] + [style rail_width] / 2} {
            error "finger_row: rail $net is too close to the row"
        }
        dict set rail_offset $net $offset
    }

    # strap ends, per rail or one for the whole row
    set uniform [dict get $plan uniform]
    set strap_end [dict create]
    set bundle_end [expr {[bundle_reach $rails $edge $sign] + [style strap_overrun]}]
    dict for {net offset} $rail_offset {
        dict set strap_end $net [expr {$uniform ? $bundle_end : $offset + [style strap_overrun]}]
    }

    set matched_gates {}
    foreach item [dict get $plan islands] {
        set left_x [expr {$x + [dict get $item index] * $pitch}]
        set gate_left  [expr {$left_x + $sa}]
        set gate_right [expr {$gate_left + $length}]

        paint_box_offsets $diff $left_x [expr {$left_x + $island}] $edge $sign [expr {-$width}] 0
        paint_box_offsets poly $gate_left $gate_right $edge $sign \
            [expr {-$width - [rule poly_endcap]}] $reach

        # diffusion contacts and straps
        set cont_left_x  [expr {$gate_left - [rule diffcont_gate_space] - $cont}]
        set cont_right_x [expr {$gate_right + [rule diffcont_gate_space]}]
        foreach {side cont_x} [list left $cont_left_x right $cont_right_x] {
            set net [dict get $item $side]
            set centre [expr {$cont_x + $cont / 2}]
            set offset [dict get $rail_offset $net]
            paint_box_offsets $diffc $cont_x [expr {$cont_x + $cont}] $edge $sign \
                [expr {-$width + $enclose}] [expr {-$enclose}]
            paint_box_offsets metal1 [expr {$centre - $strip / 2}] [expr {$centre + $strip / 2}] \
                $edge $sign [expr {-$width + $enclose - [rule m1_cont_endcap]}] [dict get $strap_end $net]
            via1_at $centre [expr {$edge + $sign * $offset}]
        }

        # gate contact and strap
        set net [dict get $item gate]
        set offset [dict get $rail_offset $net]
        paint_box_offsets polycont [expr {$gate_left + $inset}] [expr {$gate_right - $inset}] \
            $edge $sign $cont_near $cont_far
        paint_box_offsets metal1 [expr {$gate_left + $inset}] [expr {$gate_right - $inset}] \
            $edge $sign [expr {$cont_near - [rule m1_cont_endcap]}] [dict get $strap_end $net]
        via1_at [expr {$gate_left + $length / 2}] [expr {$edge + $sign * $offset}]

        # labels for the layout check, dummies included
        if {[dict get $plan matched]} {
            set mark_y [expr {$edge - $sign * $width / 2}]
            set mark_x [expr {$gate_left + $length / 2}]
            mark "group=[dict get $plan group]" $mark_x $mark_y
            mark "role=[dict get $item role]" $mark_x $mark_y
        }
        if {[dict get $plan matched] && [dict get $item role] ne "D"} {
            set y1 [expr {min($edge, $edge - $sign * $width)}]
            lappend matched_gates [list $gate_left $y1 $gate_right [expr {$y1 + $width}]]
        }
    }

    set far  [expr {$edge - $sign * ($width + [rule poly_endcap])}]
    set near [expr {$edge + $sign * ($uniform ? $bundle_end : $reach)}]
    set box [list $x [expr {min($far, $near)}] [expr {$x + [dict get $plan row_width]}] \
        [expr {max($far, $near)}]]
    return [dict create box $box matched_gates $matched_gates]
}

# Offset of the farthest rail edge from the facing edge of a row.
proc venda::bundle_reach {rails edge sign} {
    set offsets {}
    dict for {net span} $rails {
        foreach y $span {
            lappend offsets [expr {$sign * ($y - $edge)}]
        }
    }
    return [tcl::mathfunc::max {*}$offsets]
}

# Paints a box whose y extent is given as offsets from the facing edge.
proc venda::paint_box_offsets {layer x1 x2 edge sign near far} {
    set y1 [expr {$edge + $sign * $near}]
    set y2 [expr {$edge + $sign * $far}]
    paint_box $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# ============================================================================
# Rails, ring and well around rows
# ============================================================================

# Draws every rail bundle across the whole cell, the tie ring and, for
# PMOS, the n-well, which keeps the well-proximity distance from every
# matched gate.
proc venda::enclose {type supply boxes matched_gates bundles} {
    set content [bounding $boxes]
    set spans {}
    foreach rails $bundles {
        lappend spans [rails_span $rails]
    }
    set rails_low  [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
    set rails_high [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
    set content [list [lindex $content 0] [expr {min([lindex $content 1], $rails_low)}] \
        [lindex $content 2] [expr {max([lindex $content 3], $rails_high)}]]

    set clear [expr {[style ring_clearance] + [style ring_width]}]
    set ring_outer [grow $content $clear]
    if {$type eq "pmos"} {
        set enclose [rule nwell_ntap_enc]
        set well [grow $ring_outer $enclose]
        if {[llength $matched_gates] > 0} {
            set reach [grow [bounding $matched_gates] [style well_proximity_min]]
            set well [list \
                [expr {min([lindex $reach 0], [lindex $well 0])}] \
                [expr {min([lindex $reach 1], [lindex $well 1])}] \
                [expr {max([lindex $reach 2], [lindex $well 2])}] \
                [expr {max([lindex $reach 3], [lindex $well 3])}]]
        }
        set ring_outer [grow $well [expr {-$enclose}]]
        set bounds $well
    } else {
        set bounds $ring_outer
    }

    set taps {}
    foreach rails $bundles {
        dict for {net span} $rails {
            paint_box metal2 [lindex $bounds 0] [lindex $span 0] [lindex $bounds 2] [lindex $span 1]
        }
        lassign [dict get $rails $supply] supply_bottom supply_top
        lappend taps [expr {($supply_bottom + $supply_top) / 2}]
    }
    set ring [guard_ring $type $ring_outer [list [list $rails_low $rails_high]] $taps]
    if {$type eq "pmos"} {
        paint_box nwell {*}$well
    }
    return [dict create bounds $bounds ring $ring]
}

# Vertical Metal1 jogs that join the rails of the same net in two bundles,
# one jog per net on each side of the rows.
proc venda::join_bundles {upper lower left right} {
    set width [style sd_strip_width]
    set step  [expr {$width + [style rail_space] + 200}]
    set overrun [style strap_overrun]
    set boxes {}
    set index 0
    dict for {net span} $upper {
        if {![dict exists $lower $net]} {
            continue
        }
        set top    [expr {([lindex $span 0] + [lindex $span 1]) / 2}]
        set bottom [expr {([lindex [dict get $lower $net] 0] + [lindex [dict get $lower $net] 1]) / 2}]
        incr index
        foreach x [list [expr {$left - $index * $step}] [expr {$right + $index * $step - $width}]] {
            paint_box metal1 $x [expr {$bottom - $overrun}] [expr {$x + $width}] [expr {$top + $overrun}]
            via1_at [expr {$x + $width / 2}] $top
            via1_at [expr {$x + $width / 2}] $bottom
            lappend boxes [list $x [expr {$bottom - $overrun}] [expr {$x + $width}] [expr {$top + $overrun}]]
        }
    }
    return $boxes
}

proc venda::bounding {boxes} {
    set result [lindex $boxes 0]
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lassign $result rx1 ry1 rx2 ry2
        set result [list [expr {min($x1, $rx1)}] [expr {min($y1, $ry1)}] \
            [expr {max($x2, $rx2)}] [expr {max($y2, $ry2)}]]
    }
    return $result
}

proc venda::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
        [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# ============================================================================
# Single-row array
# ============================================================================

# The origin is the lower left corner of the first active island. Rails
# lie below the row in the order given by -rails, then first use. With
# -uniform 1 every strap runs past the farthest rail, so all straps of the
# row cross the same rails whatever the rail order. A row drawn with
# -matched 0 holds switches or logic: it carries no marks, needs no end
# dummies, and its n-well only encloses the ring.
proc venda::finger_array {args} {
    set defaults [concat [row_defaults] [list -origin {0 0} -rails {}]]
    set options [parse_options finger_array $defaults $args]
    set plan [row_plan $options]
    set x [nm [lindex [dict get $options -origin] 0]]
    set y [nm [lindex [dict get $options -origin] 1]]

    set nets [dict get $options -rails]
    foreach net [row_nets $plan] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set rails [rail_bundle $nets [expr {$y - [dict get $plan reach] - [style rail_gap]}]]
    set row [finger_row $plan $x $y down $rails]
    set frame [enclose [dict get $plan type] [dict get $plan supply] \
        [list [dict get $row box]] [dict get $row matched_gates] [list $rails]]

    return [dict create bounds [dict get $frame bounds] rails $rails \
        pitch [dict get $plan pitch] islands [row_islands $plan $x] \
        matched_gates [dict get $row matched_gates] ring [dict get $frame ring]]
}

proc venda::row_islands {plan x} {
    set result {}
    foreach item [dict get $plan islands] {
        dict set item x [expr {$x + [dict get $item index] * [dict get $plan pitch]}]
        lappend result $item
    }
    return $result
}
