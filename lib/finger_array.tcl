# ----------------------------------------------------------------------------
# finger_array.tcl    Dummy-ended row of single-gate matched islands
# ----------------------------------------------------------------------------

namespace eval venda {}

# Islands are drawn left to right from the origin, gates vertical. Every
# island carries its own source and drain contacts, so SA = SB holds for
# each one and the pitch is the same for dummies and matched islands.
proc venda::finger_array {args} {
    array set opt [list \
        -type    pmos \
        -w       4.0 \
        -l       2.0 \
        -sa      [expr {[style sa_default] / 1000.0}] \
        -space   [expr {[style island_space_default] / 1000.0}] \
        -pattern "" \
        -nets    {} \
        -supply  "" \
        -group   "" \
        -origin  {0 0} \
        -rails   {} \
    ]
    foreach {key value} $args {
        if {![info exists opt($key)]} {
            error "finger_array: unknown option $key"
        }
        set opt($key) $value
    }

    set type $opt(-type)
    if {$type ni {pmos nmos}} {
        error "finger_array: type must be pmos or nmos, not $type"
    }
    if {$opt(-supply) eq ""} {
        set opt(-supply) [expr {$type eq "pmos" ? "VDD" : "VSS"}]
    }
    if {$opt(-group) eq ""} {
        error "finger_array: a group name is required"
    }
    set pattern $opt(-pattern)
    if {![regexp {^D+[A-CE-Z](.*[A-CE-Z])?D+$} $pattern] || ![regexp {^[A-Z]+$} $pattern]} {
        error "finger_array: pattern $pattern needs dummies at both ends and roles between"
    }

    # geometry in nm
    set width   [nm $opt(-w)]
    set length  [nm $opt(-l)]
    set sa      [nm $opt(-sa)]
    set space   [nm $opt(-space)]
    set ox      [nm [lindex $opt(-origin) 0]]
    set oy      [nm [lindex $opt(-origin) 1]]

    set cont      [rule cont_size]
    set gap_gate  [rule diffcont_gate_space]
    set strip     [style sd_strip_width]
    set inset     [style gate_strip_inset]
    set sa_min [expr {$gap_gate + $cont + [rule cont_active_enc]}]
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

    set island   [expr {2 * $sa + $length}]
    set pitch    [expr {$island + $space}]
    set count    [string length $pattern]
    set diff     [expr {$type eq "pmos" ? "pdiff" : "ndiff"}]
    set diffc    [expr {$type eq "pmos" ? "pdiffc" : "ndiffc"}]

    set gate_cont_top    [expr {$oy - [rule polycont_active_space]}]
    set gate_cont_bottom [expr {$gate_cont_top - [style gate_cont_height]}]
    set poly_bottom      [expr {$gate_cont_bottom - [rule cont_poly_enc]}]
    set poly_top         [expr {$oy + $width + [rule poly_endcap]}]

    # nets of every island
    set islands {}
    for {set index 0} {$index < $count} {incr index} {
        set role [string index $pattern $index]
        if {$role eq "D"} {
            set gate $opt(-supply)
            set drain $opt(-supply)
            set source $opt(-supply)
        } else {
            if {![dict exists $opt(-nets) $role]} {
                error "finger_array: role $role has no nets"
            }
            set gate   [dict get $opt(-nets) $role gate]
            set drain  [dict get $opt(-nets) $role drain]
            set source [dict get $opt(-nets) $role source]
        }
        set flipped [expr {2 * $index + 1 > $count}]
        set left  [expr {$flipped ? $drain : $source}]
        set right [expr {$flipped ? $source : $drain}]
        lappend islands [dict create index $index role $role gate $gate \
            left $left right $right flipped $flipped \
            x [expr {$ox + $index * $pitch}]]
    }

    # rail order
    set rails $opt(-rails)
    foreach item $islands {
        foreach key {gate left right} {
            set net [dict get $item $key]
            if {$net ni $rails} {
                lappend rails $net
            }
        }
    }
    set rail_y [dict create]
    set rail_top [expr {$poly_bottom - [style rail_gap]}]
    foreach net $rails {
        set bottom [expr {$rail_top - [style rail_width]}]
        dict set rail_y $net [list $bottom $rail_top]
        set rail_top [expr {$bottom - [style rail_space]}]
    }
    set rails_bottom [expr {$rail_top + [style rail_space]}]
    set rails_top [expr {$poly_bottom - [style rail_gap]}]

    # islands
    set matched_gates {}
    foreach item $islands {
        set x [dict get $item x]
        set gate_left  [expr {$x + $sa}]
        set gate_right [expr {$gate_left + $length}]

        paint_box $diff $x $oy [expr {$x + $island}] [expr {$oy + $width}]
        paint_box poly $gate_left $poly_bottom $gate_right $poly_top

        # diffusion contacts and their straps
        set cont_left_x  [expr {$gate_left - $gap_gate - $cont}]
        set cont_right_x [expr {$gate_right + $gap_gate}]
        foreach {side cont_x} [list left $cont_left_x right $cont_right_x] {
            set net [dict get $item $side]
            set centre [expr {$cont_x + $cont / 2}]
            set rail [dict get $rail_y $net]
            set rail_centre [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]
            paint_box $diffc $cont_x [expr {$oy + [rule cont_active_enc]}] \
                [expr {$cont_x + $cont}] [expr {$oy + $width - [rule cont_active_enc]}]
            paint_box metal1 [expr {$centre - $strip / 2}] [expr {$rail_centre - 150}] \
                [expr {$centre + $strip / 2}] \
                [expr {$oy + $width - [rule cont_active_enc] + [rule m1_cont_endcap]}]
            via1_at $centre $rail_centre
        }

        # gate contact and strap
        set net [dict get $item gate]
        set rail [dict get $rail_y $net]
        set rail_centre [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]
        paint_box polycont [expr {$gate_left + $inset}] $gate_cont_bottom \
            [expr {$gate_right - $inset}] $gate_cont_top
        paint_box metal1 [expr {$gate_left + $inset}] [expr {$rail_centre - 150}] \
            [expr {$gate_right - $inset}] [expr {$gate_cont_top + [rule m1_cont_endcap]}]
        via1_at [expr {$gate_left + $length / 2}] $rail_centre

        # labels for the layout check
        if {[dict get $item role] ne "D"} {
            set mark_x [expr {$gate_left + $length / 2}]
            set mark_y [expr {$oy + $width / 2}]
            mark "group=$opt(-group)" $mark_x $mark_y
            mark "role=[dict get $item role]" $mark_x $mark_y
            lappend matched_gates [list $gate_left $oy $gate_right [expr {$oy + $width}]]
        }
    }

    # content and well
    set content [list $ox $rails_bottom [expr {$ox + ($count - 1) * $pitch + $island}] $poly_top]
    set clear [expr {[style ring_clearance] + [style ring_width]}]
    set ring_outer [list \
        [expr {[lindex $content 0] - $clear}] [expr {[lindex $content 1] - $clear}] \
        [expr {[lindex $content 2] + $clear}] [expr {[lindex $content 3] + $clear}]]
    if {$type eq "pmos"} {
        set margin [style well_proximity_min]
        set reach [list \
            [expr {[min_of $matched_gates 0] - $margin}] [expr {[min_of $matched_gates 1] - $margin}] \
            [expr {[max_of $matched_gates 2] + $margin}] [expr {[max_of $matched_gates 3] + $margin}]]
        set enclose [rule nwell_ntap_enc]
        set well [list \
            [expr {min([lindex $reach 0], [lindex $ring_outer 0] - $enclose)}] \
            [expr {min([lindex $reach 1], [lindex $ring_outer 1] - $enclose)}] \
            [expr {max([lindex $reach 2], [lindex $ring_outer 2] + $enclose)}] \
            [expr {max([lindex $reach 3], [lindex $ring_outer 3] + $enclose)}]]
        set ring_outer [list \
            [expr {[lindex $well 0] + $enclose}] [expr {[lindex $well 1] + $enclose}] \
            [expr {[lindex $well 2] - $enclose}] [expr {[lindex $well 3] - $enclose}]]
        set bounds $well
    } else {
        set bounds $ring_outer
    }

    # rails, ring and well
    foreach net $rails {
        lassign [dict get $rail_y $net] bottom top
        paint_box metal2 [lindex $bounds 0] $bottom [lindex $bounds 2] $top
    }
    lassign [dict get $rail_y $opt(-supply)] supply_bottom supply_top
    set ring [guard_ring $type $ring_outer [list $rails_bottom $rails_top] \
        [expr {($supply_bottom + $supply_top) / 2}]]
    if {$type eq "pmos"} {
        paint_box nwell {*}$well
    }

    return [dict create bounds $bounds rails $rail_y pitch $pitch \
        islands $islands matched_gates $matched_gates ring $ring]
}

proc venda::min_of {boxes index} {
    set value [lindex $boxes 0 $index]
    foreach item $boxes {
        set value [expr {min($value, [lindex $item $index])}]
    }
    return $value
}

proc venda::max_of {boxes index} {
    set value [lindex $boxes 0 $index]
    foreach item $boxes {
        set value [expr {max($value, [lindex $item $index])}]
    }
    return $value
}
