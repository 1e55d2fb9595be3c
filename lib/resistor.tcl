# ----------------------------------------------------------------------------
# resistor.tcl    Dummy-ended rows of rppd poly resistor segments
# ----------------------------------------------------------------------------

namespace eval venda {
    # rppd numbers in nm
    variable rppd_rules [dict create \
        width_min         500  \
        length_min        500  \
        space_min         180  \
        cont_body_space   200  \
        extblock_enc      180  \
        ring_clearance    1000 \
    ]

    # EXTBlock boxes drawn so far, per cell
    variable extblock [dict create]
}

# Every segment is a straight pres body with a contacted poly head at each
# end. The segments of one role form one resistor, joined in series at
# alternating ends, left to right in pattern order. Neighbours are joined by
# a Metal1 bridge across their heads, others by a Metal2 track in the bundle
# at that end. Terminals, dummies and the substrate ring go to Metal2 rails
# in the bundles above and below the row.

# Rppd.c is a minimum and a maximum, so every head contact sits exactly
# cont_body_space from the body. The ring keeps ring_clearance from the
# poly, because the EXTBlock around the row must stay 0.31 um from the pSD
# of the tie (EXTB.c).

proc venda::rppd_rule {name} {
    variable rppd_rules
    return [dict get $rppd_rules $name]
}

# ============================================================================
# Options
# ============================================================================

proc venda::rppd_defaults {} {
    return [list \
        -w       1.0 \
        -l       10.0 \
        -space   0.5 \
        -pattern "" \
        -nets    {} \
        -bulk    VSS \
        -dummy   "" \
        -rails   {} \
        -origin  {0 0} \
        -group   "" \
    ]
}

# Checked geometry in nm, with the net of every segment end.
proc venda::rppd_plan {options} {
    array set opt $options
    set pattern $opt(-pattern)
    if {![regexp {^D+[A-CE-Z](.*[A-CE-Z])?D+$} $pattern] || ![regexp {^[A-Z]+$} $pattern]} {
        error "rppd_array: pattern $pattern needs dummies at both ends and roles between"
    }
    set width  [nm $opt(-w)]
    set length [nm $opt(-l)]
    set space  [nm $opt(-space)]
    if {$width < [rppd_rule width_min]} {
        error "rppd_array: W of $width nm is under the kit minimum of [rppd_rule width_min] nm"
    }
    if {$length < [rppd_rule length_min]} {
        error "rppd_array: L of $length nm is under the kit minimum of [rppd_rule length_min] nm"
    }
    if {$space < [rppd_rule space_min]} {
        error "rppd_array: segment space of $space nm is under [rppd_rule space_min] nm"
    }
    if {$opt(-bulk) eq ""} {
        error "rppd_array: a bulk net is required"
    }
    set dummy [expr {$opt(-dummy) eq "" ? $opt(-bulk) : $opt(-dummy)}]

    # segments of each role, left to right, and the ends of every dummy
    set chains [dict create]
    set ends [dict create]
    set count [string length $pattern]
    for {set index 0} {$index < $count} {incr index} {
        set role [string index $pattern $index]
        if {$role eq "D"} {
            dict set ends $index [dict create bottom $dummy top $dummy]
        } else {
            dict lappend chains $role $index
        }
    }

    # Each end gets its net, a join track named role:step, or an empty
    # name where a Metal1 bridge joins it to its neighbour.
    set joins {}
    dict for {role members} $chains {
        if {![dict exists $opt(-nets) $role]} {
            error "rppd_array: role $role has no nets"
        }
        set terminals [dict get $opt(-nets) $role]
        if {[llength $terminals] != 2} {
            error "rppd_array: role $role needs two terminal nets, not {$terminals}"
        }
        lassign $terminals first last
        if {$first eq $last} {
            error "rppd_array: role $role has $first at both ends"
        }
        dict set ends [lindex $members 0] bottom $first
        set side top
        for {set step 1} {$step < [llength $members]} {incr step} {
            set left  [lindex $members [expr {$step - 1}]]
            set right [lindex $members $step]
            if {$right == $left + 1} {
                dict set ends $left $side ""
                dict set ends $right $side ""
                lappend joins [list $side $left]
            } else {
                set node "$role:$step"
                dict set ends $left $side $node
                dict set ends $right $side $node
            }
            set side [expr {$side eq "top" ? "bottom" : "top"}]
        }
        dict set ends [lindex $members end] $side $last
    }

    # nets of each bundle, join tracks nearest the row
    set bundles [dict create]
    foreach side {bottom top} {
        set used [lmap index [lsort -integer [dict keys $ends]] {dict get $ends $index $side}]
        set tracks {}
        set rails {}
        foreach net [concat $opt(-rails) $used [list $opt(-bulk)]] {
            if {$net eq "" || $net in $tracks || $net in $rails} {
                continue
            }
            if {$net ni $used && $net ne $opt(-bulk)} {
                continue
            }
            if {[string match *:* $net]} {
                lappend tracks $net
            } else {
                lappend rails $net
            }
        }
        dict set bundles $side [concat $tracks $rails]
    }

    set head [expr {[rppd_rule cont_body_space] + [rule cont_size] + [rule cont_poly_enc]}]
    set pitch [expr {$width + $space}]
    return [dict create pattern $pattern width $width length $length \
        pitch $pitch head $head count $count bulk $opt(-bulk) group $opt(-group) \
        ends $ends joins $joins bundles $bundles \
        row_width [expr {($count - 1) * $pitch + $width}]]
}

# ============================================================================
# EXTBlock
# ============================================================================

# Magic's GDS output leaves out the EXTBlock (111/0) that an rppd needs, but
# it writes the mask hints of a cell into that layer. Hints are kept per
# cell, so a second array in the same cell keeps the box of the first. The
# .mag file does not keep them, so the GDS must be written in the same
# session as the drawing.
proc venda::extblock_hint {box} {
    variable extblock
    set cell [cellname list self]
    foreach value $box {
        dict lappend extblock $cell [format %.3f [expr {$value / 1000.0}]]
    }
    set previous [units]
    units microns
    property MASKHINTS_EXTBLOCK [join [dict get $extblock $cell]]
    units {*}$previous
}

# ============================================================================
# Array
# ============================================================================

# The origin is the lower left corner of the body of the first segment.
# -nets gives each role its two terminal nets, the first at the bottom end
# of its leftmost segment. Dummy segments have both ends on -dummy, the
# bulk net by default, and the tie ring around the row is on -bulk. Rails
# follow the order of -rails, then first use from the left. With -group
# every segment, dummies included, carries a group and a role label at the
# centre of its body for the layout check.
proc venda::rppd_array {args} {
    set options [parse_options rppd_array [rppd_defaults] $args]
    set plan [rppd_plan $options]
    set x [nm [lindex [dict get $options -origin] 0]]
    set y [nm [lindex [dict get $options -origin] 1]]

    set width  [dict get $plan width]
    set length [dict get $plan length]
    set pitch  [dict get $plan pitch]
    set head   [dict get $plan head]
    set cont   [rule cont_size]
    set inset  [rule cont_poly_enc]
    set endcap [rule m1_cont_endcap]
    set near   [rppd_rule cont_body_space]
    set top_y  [expr {$y + $length}]
    set pad_x  [expr {$inset - $endcap}]
    set grid   [rule grid]

    # bundles below and above, first net nearest the row
    set bottom_nets [dict get $plan bundles bottom]
    set top_nets    [dict get $plan bundles top]
    set bottom_rails [rail_bundle $bottom_nets [expr {$y - $head - [style rail_gap]}]]
    set height [expr {[llength $top_nets] * ([style rail_width] + [style rail_space]) - [style rail_space]}]
    set top_rails [rail_bundle [lreverse $top_nets] \
        [expr {$top_y + $head + [style rail_gap] + $height}]]

    # segments
    set segments {}
    set vias [dict create]
    for {set index 0} {$index < [dict get $plan count]} {incr index} {
        set left  [expr {$x + $index * $pitch}]
        set right [expr {$left + $width}]
        set centre [expr {$left + $width / (2 * $grid) * $grid}]
        paint_box pres $left $y $right $top_y
        paint_box poly $left [expr {$y - $head}] $right $y
        paint_box poly $left $top_y $right [expr {$top_y + $head}]
        paint_box polycont [expr {$left + $inset}] [expr {$y - $near - $cont}] \
            [expr {$right - $inset}] [expr {$y - $near}]
        paint_box polycont [expr {$left + $inset}] [expr {$top_y + $near}] \
            [expr {$right - $inset}] [expr {$top_y + $near + $cont}]

        # pads and straps
        foreach side {bottom top} {
            set net [dict get $plan ends $index $side]
            if {$side eq "bottom"} {
                set inner [expr {$y - $near + $endcap}]
                set outer [expr {$y - $near - $cont - $endcap}]
                set rails $bottom_rails
            } else {
                set inner [expr {$top_y + $near - $endcap}]
                set outer [expr {$top_y + $near + $cont + $endcap}]
                set rails $top_rails
            }
            if {$net ne ""} {
                lassign [dict get $rails $net] rail_bottom rail_top
                set rail_y [expr {($rail_bottom + $rail_top) / 2}]
                set outer [expr {$side eq "bottom" ? $rail_y - [style strap_overrun]
                    : $rail_y + [style strap_overrun]}]
                via1_at $centre $rail_y
                dict lappend vias $side,$net $centre
            }
            paint_box metal1 [expr {$left + $pad_x}] [expr {min($inner, $outer)}] \
                [expr {$right - $pad_x}] [expr {max($inner, $outer)}]
        }
        # labels for the layout check, dummies included
        set role [string index [dict get $plan pattern] $index]
        if {[dict get $plan group] ne ""} {
            set mark_y [expr {$y + $length / (2 * $grid) * $grid}]
            mark "group=[dict get $plan group]" $centre $mark_y
            mark "role=$role" $centre $mark_y
        }
        lappend segments [dict create index $index role $role x $left]
    }

    # bridges between neighbours
    foreach join [dict get $plan joins] {
        lassign $join side index
        set left [expr {$x + $index * $pitch + $pad_x}]
        set right [expr {$x + ($index + 1) * $pitch + $width - $pad_x}]
        if {$side eq "bottom"} {
            paint_box metal1 $left [expr {$y - $near - $cont - $endcap}] $right [expr {$y - $near + $endcap}]
        } else {
            paint_box metal1 $left [expr {$top_y + $near - $endcap}] $right [expr {$top_y + $near + $cont + $endcap}]
        }
    }

    # ring around the row and both bundles
    set low  [lindex [rails_span $bottom_rails] 0]
    set high [lindex [rails_span $top_rails] 1]
    set clear [expr {[rppd_rule ring_clearance] + [style ring_width]}]
    set outer [grow [list $x $low [expr {$x + [dict get $plan row_width]}] $high] $clear]
    lassign $outer x1 - x2 -
    set taps {}
    foreach rails [list $bottom_rails $top_rails] {
        lassign [dict get $rails [dict get $plan bulk]] rail_bottom rail_top
        lappend taps [expr {($rail_bottom + $rail_top) / 2}]
    }
    set ring [guard_ring nmos $outer [list [rails_span $bottom_rails] [rails_span $top_rails]] $taps]

    # rails across the ring, join tracks between their end vias
    set half [expr {[style via_box] / 2 + [rule m2_via1_endcap]}]
    foreach {side rails} [list bottom $bottom_rails top $top_rails] {
        dict for {net span} $rails {
            lassign $span rail_bottom rail_top
            if {[string match *:* $net]} {
                set centres [dict get $vias $side,$net]
                paint_box metal2 [expr {[tcl::mathfunc::min {*}$centres] - $half}] $rail_bottom \
                    [expr {[tcl::mathfunc::max {*}$centres] + $half}] $rail_top
            } else {
                paint_box metal2 $x1 $rail_bottom $x2 $rail_top
            }
        }
    }

    # EXTBlock over every head
    set enclose [rppd_rule extblock_enc]
    extblock_hint [list [expr {$x - $enclose}] [expr {$y - $head - $enclose}] \
        [expr {$x + [dict get $plan row_width] + $enclose}] [expr {$top_y + $head + $enclose}]]

    return [dict create bounds $outer pitch $pitch segments $segments \
        bottom_rails $bottom_rails top_rails $top_rails ring $ring]
}
