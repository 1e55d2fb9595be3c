#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# lde_check.tcl    Drawn-geometry check of matched groups
# ----------------------------------------------------------------------------

namespace eval lde {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # active-plane types that are diffusion, and the gates among them
    variable gate_layers {nmos pmos hvnmos hvpmos}
    variable pmos_layers {pmos hvpmos}
    variable diffusion_layers {
        nmos pmos hvnmos hvpmos
        ndiff pdiff ndiffc pdiffc hvndiff hvpdiff hvndiffc hvpdiffc
        psubdiff nsubdiff ptapdiff ntapdiff psubdiffcont nsubdiffcont
        ptapdiffcont ntapdiffcont hvpsubdiff hvnsubdiff hvpsubdiffcont
        hvnsubdiffcont hvptapdiff hvntapdiff hvptapdiffcont hvntapdiffcont
        pdiode ndiode pdiodecont ndiodecont varactor pvaractor varcontact
    }
    # layers that hold no diffusion, gate or well
    variable other_layers {
        dnwell pwell poly polycont npolyres ppolyres xpolyres
        metal1 metal2 metal3 metal4 metal5 metal6 metal7
        rmetal1 rmetal2 rmetal3 rmetal4 rmetal5 rmetal6 rmetal7
        via1 via2 via3 via4 via5 via6 mimcap mimcapcontact comment
    }
    # poly resistors, of which only rppd is matched
    variable resistor_layers {npolyres ppolyres xpolyres}
    variable resistor_types {rsil rppd rhigh}
    variable matched_resistor rppd
    # poly that ends a resistor body, and all poly for spacing
    variable head_layers {poly polycont}
    variable poly_layers {
        poly polycont npolyres ppolyres xpolyres nmos pmos hvnmos hvpmos
    }
    variable limit_keys {
        sa_sb_difference_max group_sa_sb_spread_max neighbour_space_spread
        dummies_per_end_min pmos_well_edge_min resistor_size_spread_max
    }
}
source [file join [file dirname [file normalize [info script]]] magfile.tcl]

# ============================================================================
# Inputs
# ============================================================================

# One variable of a Tcl file, read in a child interpreter so the file
# cannot reach the check's own variables.
proc lde::file_variable {path name what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set child [interp create]
    try {
        $child eval [list source $path]
        return [$child eval [list set $name]]
    } on error message {
        error "$what $path: $message"
    } finally {
        interp delete $child
    }
}

# Limits in nm and islands.
proc lde::read_limits {} {
    variable root
    variable limit_keys
    set path [file join $root signoff lde_limits.tcl]
    set table [file_variable $path lde_limits "limits file"]
    set limits [dict create]
    foreach key $limit_keys {
        if {![dict exists $table $key] || ![string is double -strict [dict get $table $key]]} {
            error "limits file $path has no number for $key"
        }
        set value [dict get $table $key]
        dict set limits $key [expr {$key eq "dummies_per_end_min" ? int($value) : round($value * 1000)}]
    }
    return $limits
}

# Expected groups of one cell, as group -> member count.
proc lde::read_groups {path cell} {
    set table [file_variable $path lde_groups "group list"]
    if {![dict exists $table $cell]} {
        error "group list $path has no entry for cell $cell"
    }
    set expected [dict get $table $cell]
    dict for {group count} $expected {
        if {![string is integer -strict $count] || $count < 2} {
            error "group list $path: group $group of $cell needs a count of 2 or more"
        }
    }
    return $expected
}

proc lde::check_layers {layout} {
    variable diffusion_layers
    variable other_layers
    foreach layer [dict keys [dict get $layout rects]] {
        if {$layer ni $diffusion_layers && $layer ni $other_layers && $layer ne "nwell"} {
            error "layer $layer is not known to the check"
        }
    }
}

# ============================================================================
# Extraction
# ============================================================================

# Magic flattens the cell and extracts it in a folder of its own. Returns
# the flat layout and the extracted devices.
proc lde::extract {path work} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $magicrc]} {
        error "no magicrc at $magicrc"
    }
    set cell [file rootname [file tail $path]]
    set flat ${cell}_lde_flat
    file mkdir $work
    foreach name [list extract.tcl magic.log $flat.mag $flat.ext] {
        file delete [file join $work $name]
    }
    set channel [open [file join $work extract.tcl] w]
    puts $channel [list addpath [file dirname [file normalize $path]]]
    puts $channel [list load $cell -silent]
    puts $channel [list flatten $flat]
    puts $channel [list load $flat -silent]
    puts $channel [list save $flat]
    puts $channel {extract all}
    puts $channel {quit -noprompt}
    close $channel

    set here [pwd]
    cd $work
    try {
        exec magic -dnull -noconsole -rcfile $magicrc extract.tcl </dev/null >& magic.log
    } on error message {
        error "Magic failed on $cell: $message"
    } finally {
        cd $here
    }
    foreach suffix {mag ext} {
        if {![file exists [file join $work $flat.$suffix]]} {
            error "Magic wrote no $flat.$suffix (see [file join $work magic.log])"
        }
    }
    return [list [magfile::read [file join $work $flat.mag]] \
        [read_devices [file join $work $flat.ext]]]
}

# Devices of a .ext file, each a dict of type, point (nm), w, l (nm) and
# nets (gate first).
proc lde::read_devices {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set unit ""
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)$} $line -> scale]} {
            if {![string is double -strict $scale] || $scale <= 0} {
                error "$path:$number: garbled scale"
            }
            set unit [expr {$scale * 10.0}]
            continue
        }
        if {[regexp {^fet\s} $line]} {
            error "$path:$number: fet records are not read"
        }
        if {![regexp {^device\s} $line]} {
            continue
        }
        if {$unit eq ""} {
            error "$path:$number: device before the scale line"
        }
        if {[catch {llength $line} count] || $count < 9} {
            error "$path:$number: garbled device"
        }
        lassign $line - class type x1 y1
        if {![string is integer -strict $x1] || ![string is integer -strict $y1]} {
            error "$path:$number: garbled device"
        }
        set params [dict create]
        set index 7
        while {$index < $count && [regexp {^(\w+)=(\S+)$} [lindex $line $index] -> key value]} {
            dict set params $key $value
            incr index
        }
        # substrate, then gate and terminals as name, length, attributes
        set nets {}
        for {set at [expr {$index + 1}]} {$at < $count} {incr at 3} {
            lappend nets [lindex $line $at]
        }
        set size {}
        foreach key {w l} {
            if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
                error "$path:$number: device without $key"
            }
            lappend size [expr {round([dict get $params $key] * $unit)}]
        }
        lappend devices [dict create type $type \
            point [list [expr {round($x1 * $unit)}] [expr {round($y1 * $unit)}]] \
            w [lindex $size 0] l [lindex $size 1] nets $nets]
    }
    if {$unit eq ""} {
        error "$path has no scale line"
    }
    return $devices
}

# ============================================================================
# Geometry
# ============================================================================

proc lde::area {box} {
    lassign $box x1 y1 x2 y2
    return [expr {wide($x2 - $x1) * ($y2 - $y1)}]
}

proc lde::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Connected regions of a set of rectangles, each as its bounding box, its
# rectangles and whether they fill the box. Rectangles that share an edge
# or a corner are connected, as in magfile::clusters.
proc lde::regions {rects} {
    set count [llength $rects]
    set order {}
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend order [list [lindex $rects $index 0] $index]
        lappend parent $index
    }
    set order [lsort -integer -index 0 $order]
    set position 0
    foreach entry $order {
        set i [lindex $entry 1]
        set right [lindex $rects $i 2]
        foreach later [lrange $order [incr position] end] {
            if {[lindex $later 0] > $right} {
                break
            }
            set j [lindex $later 1]
            if {[magfile::touch [lindex $rects $i] [lindex $rects $j]]} {
                set root_i [magfile::find_root $parent $i]
                set root_j [magfile::find_root $parent $j]
                if {$root_i != $root_j} {
                    lset parent $root_j $root_i
                }
            }
        }
    }
    set members [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend members [magfile::find_root $parent $index] [lindex $rects $index]
    }
    set result {}
    dict for {root list} $members {
        set box [bounding $list]
        set filled 0
        foreach rect $list {
            incr filled [area $rect]
        }
        lappend result [dict create box $box rects $list rectangular [expr {$filled == [area $box]}]]
    }
    return $result
}

# Swaps axes so that the current of a gate flows along x.
proc lde::turn {box} {
    lassign $box x1 y1 x2 y2
    return [list $y1 $x1 $y2 $x2]
}

# How far the union of rects reaches beyond the left edge of a box over
# its whole height. The box itself must lie inside the union.
proc lde::reach_left {box rects} {
    lassign $box bx1 by1 bx2 by2
    if {![covered $bx1 $bx2 $by1 $by2 $rects]} {
        return ""
    }
    set edges [lsort -integer -decreasing -unique [lmap rect $rects {
        set x [lindex $rect 0]
        if {$x >= $bx1} continue
        set x
    }]]
    set right $bx1
    foreach left $edges {
        if {![covered $left $right $by1 $by2 $rects]} {
            break
        }
        set right $left
    }
    return [expr {$bx1 - $right}]
}

# Whether [x1, x2] x [y1, y2] lies inside the union of rects.
proc lde::covered {x1 x2 y1 y2 rects} {
    set spans {}
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        if {$rx1 <= $x1 && $rx2 >= $x2 && $ry1 < $y2 && $ry2 > $y1} {
            lappend spans [list $ry1 $ry2]
        }
    }
    set reached $y1
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        if {$low > $reached} {
            break
        }
        set reached [expr {max($reached, $high)}]
    }
    return [expr {$reached >= $y2}]
}

# Distances from a gate to the well edge, left, right, bottom, top.
proc lde::well_distances {gate wells} {
    set mirrored_x [lmap rect [concat [list $gate] $wells] {
        lassign $rect x1 y1 x2 y2
        list [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }]
    set turned [lmap rect [concat [list $gate] $wells] {turn $rect}]
    set turned_mirrored [lmap rect $turned {
        lassign $rect x1 y1 x2 y2
        list [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }]
    return [list \
        [reach_left $gate $wells] \
        [reach_left [lindex $mirrored_x 0] [lrange $mirrored_x 1 end]] \
        [reach_left [lindex $turned 0] [lrange $turned 1 end]] \
        [reach_left [lindex $turned_mirrored 0] [lrange $turned_mirrored 1 end]]]
}

# Spacing from an island to the nearest diffusion on each side along x,
# or "" where no diffusion lies beside it.
proc lde::neighbour_spaces {island others} {
    lassign $island x1 y1 x2 y2
    set left ""
    set right ""
    foreach rect $others {
        lassign $rect rx1 ry1 rx2 ry2
        if {$ry1 >= $y2 || $ry2 <= $y1} {
            continue
        }
        if {$rx2 <= $x1} {
            set space [expr {$x1 - $rx2}]
            if {$left eq "" || $space < $left} {
                set left $space
            }
        } elseif {$rx1 >= $x2} {
            set space [expr {$rx1 - $x2}]
            if {$right eq "" || $space < $right} {
                set right $space
            }
        }
    }
    return [list $left $right]
}

# Index of the region that holds a point on one of its rectangles, or "".
proc lde::region_at {point regions} {
    set index 0
    foreach region $regions {
        if {[magfile::inside $point [dict get $region box]]} {
            foreach rect [dict get $region rects] {
                if {[magfile::inside $point $rect]} {
                    return $index
                }
            }
        }
        incr index
    }
    return ""
}

# Edges of a resistor body that poly heads meet over some length, as a
# sorted list of bottom, left, right and top.
proc lde::head_sides {box heads} {
    lassign $box x1 y1 x2 y2
    set sides {}
    foreach rect $heads {
        lassign $rect rx1 ry1 rx2 ry2
        set along_x [expr {$rx1 < $x2 && $rx2 > $x1}]
        set along_y [expr {$ry1 < $y2 && $ry2 > $y1}]
        if {$along_x && $ry2 == $y1} {
            lappend sides bottom
        } elseif {$along_x && $ry1 == $y2} {
            lappend sides top
        } elseif {$along_y && $rx2 == $x1} {
            lappend sides left
        } elseif {$along_y && $rx1 == $x2} {
            lappend sides right
        }
    }
    return [lsort -unique $sides]
}

# Items in order of their position across the row.
proc lde::by_position {items} {
    lsort -command {apply {{a b} {
        expr {[dict get $a position] - [dict get $b position]}}}} $items
}

# Dummies at the low and high end of a row, from its items in order.
proc lde::end_dummies {row} {
    set roles [join [lmap item $row {expr {[dict get $item role] eq "D" ? "D" : "M"}}] ""]
    regexp {^(D*)} $roles -> low
    regexp {(D*)$} $roles -> high
    return [list [string length $low] [string length $high] [string match *M* $roles]]
}

# Members of a group other than dummies, against the list for the cell.
# Returns the members and appends to the caller's violations.
proc lde::matched_members {group items expected cell violations_var} {
    upvar 1 $violations_var violations
    set matched [lmap item $items {
        if {[dict get $item role] eq "D"} continue
        set item
    }]
    if {[llength $matched] < 2} {
        error "group $group has [llength $matched] member, two or more are needed"
    }
    if {![dict exists $expected $group]} {
        lappend violations "group $group is not in the list for $cell"
    } elseif {[llength $matched] != [dict get $expected $group]} {
        lappend violations "group $group has [llength $matched] members, the list gives [dict get $expected $group]"
    }
    return $matched
}

# Rows of resistor segments, each the segments of one axis whose spans
# along the current overlap, in order across the current.
proc lde::resistor_rows {segments} {
    set rows {}
    foreach axis {x y} {
        set entries [lmap segment $segments {
            if {[dict get $segment axis] ne $axis} continue
            list [lindex [dict get $segment span] 0] $segment
        }]
        set row {}
        set reach ""
        foreach entry [lsort -integer -index 0 $entries] {
            lassign $entry start segment
            if {$reach ne "" && $start >= $reach} {
                lappend rows $row
                set row {}
                set reach ""
            }
            lappend row $segment
            set end [lindex [dict get $segment span] 1]
            set reach [expr {$reach eq "" ? $end : max($reach, $end)}]
        }
        if {[llength $row] > 0} {
            lappend rows $row
        }
    }
    return [lmap row $rows {by_position $row}]
}

# ============================================================================
# Check
# ============================================================================

proc lde::microns {value} {
    if {$value eq ""} {
        return "-"
    }
    return [format %.3f [expr {$value / 1000.0}]]
}

proc lde::place {point} {
    lassign $point x y
    return "([microns $x], [microns $y])"
}

# Report lines of one layout, the count of violations last.
proc lde::check {path groups_path work} {
    variable gate_layers
    variable pmos_layers
    variable diffusion_layers
    variable resistor_layers
    variable resistor_types
    variable matched_resistor
    variable head_layers
    variable poly_layers

    set limits [read_limits]
    set cell [file rootname [file tail $path]]
    set original [magfile::read $path]
    check_layers $original
    set expected [read_groups $groups_path $cell]
    lassign [extract $path $work] layout devices
    check_layers $layout

    # gates, islands and wells
    set gates [regions [magfile::layer_rects $layout $gate_layers]]
    set diffusion [magfile::layer_rects $layout $diffusion_layers]
    set islands [regions $diffusion]
    set wells [magfile::layer_rects $layout nwell]
    set pmos_rects [magfile::layer_rects $layout $pmos_layers]

    # resistor bodies, their heads and all poly
    set bodies [regions [magfile::layer_rects $layout $resistor_layers]]
    set heads [magfile::layer_rects $layout $head_layers]
    set poly [magfile::layer_rects $layout $poly_layers]

    # devices onto gates and bodies
    set owner [dict create]
    set body_owner [dict create]
    foreach device $devices {
        if {[dict get $device type] in $resistor_types} {
            set found [region_at [dict get $device point] $bodies]
            if {$found eq ""} {
                error "extracted [dict get $device type] at [place [dict get $device point]] lies on no resistor body"
            }
            dict set body_owner $found $device
            continue
        }
        set found ""
        set index 0
        foreach gate $gates {
            if {[magfile::inside [dict get $device point] [dict get $gate box]]} {
                set found $index
                break
            }
            incr index
        }
        if {$found eq "" && [string match *mos* [dict get $device type]]} {
            error "extracted [dict get $device type] at [place [dict get $device point]] lies on no gate"
        }
        if {$found eq ""} {
            continue
        }
        dict set owner $found $device
    }

    # marks onto gates and bodies
    set violations {}
    set points [dict create]
    foreach label [dict get $layout labels] {
        lassign $label layer x y text
        if {$layer ne "comment" || ![regexp {^(group|role)=(.*)$} $text -> key value]} {
            continue
        }
        if {$value eq ""} {
            error "empty $key label at [place [list $x $y]]"
        }
        if {$key eq "role" && ![regexp {^[A-Z]$} $value]} {
            lappend violations "role $value at [place [list $x $y]] is not one capital letter"
            continue
        }
        if {[dict exists $points [list $x $y] $key]} {
            lappend violations "two $key labels at [place [list $x $y]]"
            continue
        }
        dict set points [list $x $y] $key $value
    }
    set members {}
    set marked [dict create]
    set segments {}
    set marked_bodies [dict create]
    set strays {}
    dict for {point keys} $points {
        if {![dict exists $keys group] || ![dict exists $keys role]} {
            lappend violations "label at [place $point] has a [lindex [dict keys $keys] 0] but no [expr {[dict exists $keys group] ? "role" : "group"}]"
            continue
        }
        set found ""
        set index 0
        foreach gate $gates {
            if {[magfile::inside $point [dict get $gate box]]} {
                set found $index
                break
            }
            incr index
        }
        if {$found eq ""} {
            set body [region_at $point $bodies]
            set text "label of group [dict get $keys group] role [dict get $keys role] at [place $point]"
            if {$body eq ""} {
                # The message depends on what the rest of the group lies on,
                # so the line is held in place and written after the loop.
                lappend strays [list [llength $violations] [dict get $keys group] $text]
                lappend violations ""
                continue
            }
            if {[dict exists $marked_bodies $body]} {
                lappend violations "resistor at [place $point] carries two labels"
                continue
            }
            dict set marked_bodies $body 1
            if {![dict exists $body_owner $body] \
                    || [dict get $body_owner $body type] ne $matched_resistor} {
                lappend violations "$text lies on no extracted $matched_resistor"
                continue
            }
            lappend segments [dict create group [dict get $keys group] role [dict get $keys role] \
                body_index $body box [dict get [lindex $bodies $body] box] \
                rectangular [dict get [lindex $bodies $body] rectangular]]
            continue
        }
        if {![dict exists $owner $found]} {
            lappend violations "label of group [dict get $keys group] role [dict get $keys role] at [place $point] has no transistor"
            continue
        }
        if {[dict exists $marked $found]} {
            lappend violations "transistor at [place $point] carries two labels"
            continue
        }
        dict set marked $found 1
        lappend members [dict create group [dict get $keys group] role [dict get $keys role] \
            gate_index $found gate [dict get [lindex $gates $found] box] \
            rectangular [dict get [lindex $gates $found] rectangular] \
            device [dict get $owner $found]]
    }

    # strays and mixed groups
    set resistor_groups [lsort -unique [lmap segment $segments {dict get $segment group}]]
    set transistor_groups [lsort -unique [lmap member $members {dict get $member group}]]
    foreach stray $strays {
        lassign $stray at group text
        if {$group in $resistor_groups && $group ni $transistor_groups} {
            lset violations $at "$text lies on no extracted $matched_resistor"
        } else {
            lset violations $at "$text has no transistor"
        }
    }
    foreach group $resistor_groups {
        if {$group in $transistor_groups} {
            lappend violations "group $group has labels on transistors and on resistors, its resistors are not measured"
            set segments [lmap segment $segments {
                if {[dict get $segment group] eq $group} continue
                set segment
            }]
        }
    }

    # member geometry
    set measured {}
    foreach member $members {
        set gate [dict get $member gate]
        set first [lindex [dict get [lindex $gates [dict get $member gate_index]] rects] 0]
        foreach island $islands {
            if {$first in [dict get $island rects]} {
                break
            }
        }
        set box [dict get $island box]
        set where [place [lrange $gate 0 1]]
        set name "group [dict get $member group] role [dict get $member role] at $where"
        set shape ""
        set count [llength [lmap other $gates {
            if {[lindex [dict get $other rects] 0] ni [dict get $island rects]} continue
            set other
        }]]
        if {![dict get $member rectangular] || ![dict get $island rectangular]} {
            set shape "is not a rectangle"
        } elseif {$count != 1} {
            set shape "holds $count gates"
        } elseif {[lindex $gate 1] == [lindex $box 1] && [lindex $gate 3] == [lindex $box 3]} {
            set axis x
        } elseif {[lindex $gate 0] == [lindex $box 0] && [lindex $gate 2] == [lindex $box 2]} {
            set axis y
        } else {
            set shape "has a gate that does not cross it"
        }
        if {$shape ne ""} {
            lappend violations "island of $name $shape"
            continue
        }
        set own [dict get $island rects]
        set others [lmap rect $diffusion {
            if {$rect in $own} continue
            set rect
        }]
        set gate_along $gate
        set box_along $box
        if {$axis eq "y"} {
            set gate_along [turn $gate]
            set box_along [turn $box]
            set others [lmap rect $others {turn $rect}]
        }
        dict set member axis $axis
        dict set member box $box
        dict set member name $name
        dict set member position [expr {$axis eq "x" ? [lindex $gate 0] : [lindex $gate 1]}]
        dict set member band [list $axis \
            [expr {$axis eq "x" ? [lindex $box 1] : [lindex $box 0]}] \
            [expr {$axis eq "x" ? [lindex $box 3] : [lindex $box 2]}]]
        dict set member sa [expr {[lindex $gate_along 0] - [lindex $box_along 0]}]
        dict set member sb [expr {[lindex $box_along 2] - [lindex $gate_along 2]}]
        dict set member spaces [neighbour_spaces $box_along $others]
        set pmos 0
        foreach rect $pmos_rects {
            if {[magfile::inside [lrange $rect 0 1] $gate] && [magfile::inside [lrange $rect 2 3] $gate]} {
                set pmos 1
                break
            }
        }
        dict set member pmos $pmos
        dict set member wells [expr {$pmos ? [well_distances $gate $wells] : {}}]
        lappend measured $member
    }

    # segment geometry
    set measured_segments {}
    foreach segment $segments {
        set box [dict get $segment box]
        set name "group [dict get $segment group] role [dict get $segment role] at [place [lrange $box 0 1]]"
        if {![dict get $segment rectangular]} {
            lappend violations "segment of $name is not a rectangle"
            continue
        }
        set ends [head_sides $box $heads]
        if {$ends eq {bottom top}} {
            set axis y
        } elseif {$ends eq {left right}} {
            set axis x
        } else {
            lappend violations "segment of $name has no poly heads at exactly two opposite ends"
            continue
        }

        # Segments sit side by side across their current, so a segment
        # along x is turned and every gap is then taken along x.
        set own [dict get [lindex $bodies [dict get $segment body_index]] rects]
        set others [lmap rect $poly {
            if {$rect in $own} continue
            set rect
        }]
        set across $box
        if {$axis eq "x"} {
            set across [turn $box]
            set others [lmap rect $others {turn $rect}]
        }
        lassign $across x1 y1 x2 y2
        dict set segment axis $axis
        dict set segment name $name
        dict set segment w [expr {$x2 - $x1}]
        dict set segment l [expr {$y2 - $y1}]
        dict set segment position $x1
        dict set segment span [list $y1 $y2]
        dict set segment spaces [neighbour_spaces $across $others]
        lappend measured_segments $segment
    }

    # groups
    set found_groups [dict create]
    foreach member $measured {
        dict lappend found_groups [dict get $member group] $member
    }
    set segment_groups [dict create]
    foreach segment $segments {
        dict lappend segment_groups [dict get $segment group] $segment
    }
    dict for {group count} $expected {
        if {![dict exists $found_groups $group] && ![dict exists $segment_groups $group]} {
            lappend violations "group $group of the list is not in the layout"
        }
    }
    set rows {}
    dict for {group list} $found_groups {
        set matched [matched_members $group $list $expected $cell violations]

        # dummies at each row end
        set bands [dict create]
        foreach member $list {
            dict lappend bands [dict get $member band] $member
        }
        set ends [dict create]
        dict for {band row} $bands {
            lassign [end_dummies [by_position $row]] low high any_member
            if {!$any_member} {
                continue
            }
            lassign $band axis from to
            set across [expr {$axis eq "x" ? "y" : "x"}]
            foreach {side count} [list [expr {$axis eq "x" ? "left" : "bottom"}] $low \
                    [expr {$axis eq "x" ? "right" : "top"}] $high] {
                if {$count < [dict get $limits dummies_per_end_min]} {
                    lappend violations "group $group, row at $across [microns $from] um: $count dummy islands at the $side end, at least [dict get $limits dummies_per_end_min]"
                }
            }
            dict set ends $band "$low/$high"
        }

        # per island
        set lengths {}
        set spaces {}
        foreach member $matched {
            set sa [dict get $member sa]
            set sb [dict get $member sb]
            lappend lengths $sa $sb
            set difference [expr {abs($sa - $sb)}]
            if {$difference > [dict get $limits sa_sb_difference_max]} {
                lappend violations "[dict get $member name]: SA [microns $sa] um and SB [microns $sb] um differ by [microns $difference] um"
            }
            foreach side {before after} space [dict get $member spaces] {
                if {$space eq ""} {
                    lappend violations "[dict get $member name]: no diffusion $side it along its current"
                } else {
                    lappend spaces $space
                }
            }
            if {[dict get $member pmos]} {
                foreach side {left right bottom top} distance [dict get $member wells] {
                    if {$distance eq ""} {
                        lappend violations "[dict get $member name]: gate is not inside the n-well"
                        break
                    }
                    if {$distance < [dict get $limits pmos_well_edge_min]} {
                        lappend violations "[dict get $member name]: n-well edge [microns $distance] um from the gate on the $side, at least [microns [dict get $limits pmos_well_edge_min]] um"
                    }
                }
            }
            set device [dict get $member device]
            lappend rows [list $group [dict get $member role] [dict get $member position] \
                [dict get $member band] [format "%-16s %-4s %-18s %7s %7s %7s %7s %5s %7s %7s %7s %7s %7s %7s" \
                    $group [dict get $member role] [place [lrange [dict get $member gate] 0 1]] \
                    [microns [dict get $device w]] [microns [dict get $device l]] \
                    [microns $sa] [microns $sb] [dict get $ends [dict get $member band]] \
                    {*}[lmap value [dict get $member spaces] {microns $value}] \
                    {*}[if {[dict get $member pmos]} {
                        lmap value [dict get $member wells] {microns $value}
                    } else {list - - - -}]]]
        }
        set spread [expr {[tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths]}]
        if {$spread > [dict get $limits group_sa_sb_spread_max]} {
            lappend violations "group $group: SA and SB range from [microns [tcl::mathfunc::min {*}$lengths]] to [microns [tcl::mathfunc::max {*}$lengths]] um"
        }
        if {[llength $spaces] > 0} {
            set spread [expr {[tcl::mathfunc::max {*}$spaces] - [tcl::mathfunc::min {*}$spaces]}]
            if {$spread > [dict get $limits neighbour_space_spread]} {
                lappend violations "group $group: diffusion spacing beside its islands ranges from [microns [tcl::mathfunc::min {*}$spaces]] to [microns [tcl::mathfunc::max {*}$spaces]] um"
            }
        }
    }

    # resistor groups
    set segment_rows {}
    dict for {group list} $segment_groups {
        matched_members $group $list $expected $cell violations

        # Members are counted from their labels, and a segment that could
        # not be measured is left out of the rows and limits below.
        set list [lmap segment $measured_segments {
            if {[dict get $segment group] ne $group} continue
            set segment
        }]
        if {[llength $list] == 0} {
            continue
        }

        # dummies at each row end
        set ends [dict create]
        foreach row [resistor_rows $list] {
            lassign [end_dummies $row] low high any_member
            foreach segment $row {
                dict set ends [dict get $segment body_index] "$low/$high"
            }
            if {!$any_member} {
                continue
            }
            set axis [dict get [lindex $row 0] axis]
            set start [tcl::mathfunc::min {*}[lmap segment $row {lindex [dict get $segment span] 0}]]
            foreach side [expr {$axis eq "y" ? {left right} : {bottom top}}] count [list $low $high] {
                if {$count < [dict get $limits dummies_per_end_min]} {
                    lappend violations "group $group, row at $axis [microns $start] um: $count dummy segments at the $side end, at least [dict get $limits dummies_per_end_min]"
                }
            }
        }

        # per segment
        set spaces {}
        foreach segment $list {
            set axis [dict get $segment axis]
            if {[dict get $segment role] ne "D"} {
                foreach side [expr {$axis eq "y" ? {left right} : {bottom top}}] space [dict get $segment spaces] {
                    if {$space eq ""} {
                        lappend violations "[dict get $segment name]: no poly beside it on the $side"
                    } else {
                        lappend spaces $space
                    }
                }
            }
            set box [dict get $segment box]
            lappend segment_rows [list $group [dict get $segment role] [dict get $segment position] \
                "$axis [lindex [dict get $segment span] 0]" \
                [format "%-16s %-4s %-18s %7s %7s %5s %7s %7s" \
                    $group [dict get $segment role] [place [lrange $box 0 1]] \
                    [microns [dict get $segment w]] [microns [dict get $segment l]] \
                    [dict get $ends [dict get $segment body_index]] \
                    {*}[lmap value [dict get $segment spaces] {microns $value}]]]
        }

        # sizes over every segment, spacing over the members
        foreach key {w l} {
            set values [lmap segment $list {dict get $segment $key}]
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            if {$high - $low > [dict get $limits resistor_size_spread_max]} {
                lappend violations "group $group: segment [string toupper $key] ranges from [microns $low] to [microns $high] um"
            }
        }
        if {[llength $spaces] > 0} {
            set spread [expr {[tcl::mathfunc::max {*}$spaces] - [tcl::mathfunc::min {*}$spaces]}]
            if {$spread > [dict get $limits neighbour_space_spread]} {
                lappend violations "group $group: poly spacing beside its segments ranges from [microns [tcl::mathfunc::min {*}$spaces]] to [microns [tcl::mathfunc::max {*}$spaces]] um"
            }
        }
    }

    # transistors and resistors in a group's area without labels
    set areas [dict create]
    foreach item [concat $measured $segments] {
        set group [dict get $item group]
        if {[dict exists $areas $group]} {
            dict set areas $group [bounding [list [dict get $areas $group] [dict get $item box]]]
        } else {
            dict set areas $group [dict get $item box]
        }
    }
    dict for {index device} $owner {
        if {[dict exists $marked $index]} {
            continue
        }
        set box [dict get [lindex $gates $index] box]
        dict for {group area} $areas {
            if {[overlap $box $area]} {
                lappend violations "transistor [dict get $device type] at [place [lrange $box 0 1]] in the area of group $group has no labels"
            }
        }
    }

    dict for {index device} $body_owner {
        if {[dict exists $marked_bodies $index]} {
            continue
        }
        set box [dict get [lindex $bodies $index] box]
        dict for {group area} $areas {
            if {[overlap $box $area]} {
                lappend violations "resistor [dict get $device type] at [place [lrange $box 0 1]] in the area of group $group has no labels"
            }
        }
    }

    # report
    set lines [list "cell $cell" \
        [format "%-16s %-4s %-18s %7s %7s %7s %7s %5s %7s %7s %7s %7s %7s %7s" \
            group role gate_um w_um l_um sa_um sb_um dummy space_a space_b \
            well_l well_r well_b well_t]]
    foreach row [lsort -index 0 [lsort -command compare_rows $rows]] {
        lappend lines [lindex $row 4]
    }
    if {[llength $segment_rows] > 0} {
        lappend lines [format "%-16s %-4s %-18s %7s %7s %5s %7s %7s" \
            group role body_um w_um l_um dummy space_a space_b]
        foreach row [lsort -index 0 [lsort -command compare_rows $segment_rows]] {
            lappend lines [lindex $row 4]
        }
    }
    foreach violation $violations {
        lappend lines "violation: $violation"
    }
    lappend lines "violations = [llength $violations]"
    return $lines
}

proc lde::compare_rows {a b} {
    set first [string compare [lindex $a 3] [lindex $b 3]]
    if {$first != 0} {
        return $first
    }
    return [expr {[lindex $a 2] - [lindex $b 2]}]
}

proc lde::bounding {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box $boxes {
        lassign $box bx1 by1 bx2 by2
        set x1 [expr {min($x1, $bx1)}]
        set y1 [expr {min($y1, $by1)}]
        set x2 [expr {max($x2, $bx2)}]
        set y2 [expr {max($y2, $by2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ============================================================================
# Command line
# ============================================================================

proc lde::main {arguments} {
    variable root
    set groups [file join $root signoff lde_groups.tcl]
    set work ""
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -groups { set groups $value }
            -work   { set work $value }
            default { error "unknown option $option" }
        }
    }
    if {[llength $arguments] != 1} {
        error "usage: lde_check.tcl ?-groups FILE? ?-work DIR? LAYOUT.mag"
    }
    set path [lindex $arguments 0]
    if {$work eq ""} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set work [file join $base lde_check_[pid]]
        set keep 0
    } else {
        set keep 1
    }
    try {
        set lines [check $path $groups $work]
    } finally {
        if {!$keep} {
            file delete -force $work
        }
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lde::main $argv} message]} {
        puts stderr "lde_check: $message"
        exit 2
    }
    exit 0
}
