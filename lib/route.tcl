# ----------------------------------------------------------------------------
# route.tcl    Row placement and the Metal3 channel between rows
# ----------------------------------------------------------------------------

namespace eval venda {}

# Via2 cut centred on a point. The caller draws the metal around it.
proc venda::via2_at {x y} {
    set half [expr {[style via_box] / 2}]
    paint_box via2 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc venda::check_grid {caller args} {
    foreach value $args {
        if {![string is integer -strict $value] || $value % [rule grid] != 0} {
            error "$caller: $value nm is off the [rule grid] nm grid"
        }
    }
}

# ============================================================================
# Placement
# ============================================================================

# Runs a drawing script in a scratch cell, which is deleted afterwards, and
# returns its result. The edit cell is restored even when the script fails.
proc venda::dry_run {script} {
    set cell [cellname list self]
    load venda_dry_run -silent
    try {
        set result [uplevel 1 $script]
    } finally {
        load $cell -silent
        cellname delete venda_dry_run
    }
    return $result
}

# Draws a row generator so that one corner of its bounds lands on the point
# x y, in nm. The generator must take -origin and return its bounds, as
# finger_array and diff_pair do. It is drawn once at the origin in a scratch
# cell to find how far the bounds reach from the origin.
proc venda::place {command x y {corner ne}} {
    if {$corner ni {ne nw se sw}} {
        error "place: corner must be ne, nw, se or sw, not $corner"
    }
    check_grid place $x $y
    set trial [dry_run [list {*}$command -origin {0 0}]]
    lassign [dict get $trial bounds] x1 y1 x2 y2
    set dx [expr {$x - ([string index $corner 1] eq "e" ? $x2 : $x1)}]
    set dy [expr {$y - ([string index $corner 0] eq "n" ? $y2 : $y1)}]
    return [{*}$command -origin [list [expr {$dx / 1000.0}] [expr {$dy / 1000.0}]]]
}

# ============================================================================
# Channel
# ============================================================================

# Vertical tracks side by side from x rightwards, one per net in the order
# given, in nm. An empty name leaves a free slot of one track pitch.
proc venda::channel_tracks {nets x args} {
    set defaults [list -width [style track_width] -space [style track_space]]
    array set opt [parse_options channel_tracks $defaults $args]
    set width $opt(-width)
    set space $opt(-space)
    check_grid channel_tracks $x $width $space

    set endcap [expr {max([rule m2_via2_endcap], [rule m3_via2_enc])}]
    if {$width < [rule via2_size] + 2 * $endcap} {
        error "channel_tracks: track of $width nm cannot hold a Via2 with its Metal2 endcap"
    }
    if {$width % (2 * [rule grid]) != 0} {
        error "channel_tracks: track of $width nm has its centre off the grid"
    }
    set space_min [expr {$width > [rule m3_wide_width] ? [rule m3_wide_space] : [rule m3_space]}]
    if {$space < $space_min} {
        error "channel_tracks: track space of $space nm is under $space_min nm"
    }

    set tracks [dict create]
    foreach net $nets {
        if {$net ne ""} {
            if {[dict exists $tracks $net]} {
                error "channel_tracks: net $net has two tracks"
            }
            dict set tracks $net [list $x [expr {$x + $width}]]
        }
        set x [expr {$x + $width + $space}]
    }
    if {[dict size $tracks] == 0} {
        error "channel_tracks: no net is given"
    }
    return $tracks
}

# Every rail whose net has a track runs on Metal2 from its bundle edge to
# that track and drops a Via2 on it. A bundle is a pair {rails edge}, with
# edge any x that its rails already reach, so a track over the bundle gets
# its Via2 on the rail as it stands. Rails of other nets are left alone.
# Each track runs from its lowest to its highest rail. The rails of the
# nets in one of the groups all run to the outer edge of the group's
# outermost track, and the tracks of a group share one span, so
# the nets of a matched pair get equal lengths and cross the same tracks.
# Returns the track boxes. Nothing checks the way from a bundle edge to the
# channel, so the caller must keep it free of other Metal2.
proc venda::route_channel {tracks bundles {groups {}}} {
    set endcap [expr {max([rule m2_via2_enc], [rule m3_via2_endcap])}]

    # group of each net
    set group_of [dict create]
    foreach group $groups {
        foreach net $group {
            if {![dict exists $tracks $net]} {
                error "route_channel: group net $net has no track"
            }
            if {[dict exists $group_of $net]} {
                error "route_channel: net $net is in two groups"
            }
            dict set group_of $net $group
        }
    }

    # runs from each bundle edge to the track
    set runs [dict create]
    foreach bundle $bundles {
        if {[llength $bundle] != 2} {
            error "route_channel: a bundle is a pair of rails and edge, not {$bundle}"
        }
        lassign $bundle rails edge
        dict for {net span} $rails {
            if {![dict exists $tracks $net]} {
                continue
            }
            lassign $span bottom top
            set height [expr {$top - $bottom}]
            if {$height < [rule via2_size] + 2 * $endcap || $height % (2 * [rule grid]) != 0} {
                error "route_channel: rail $net of $height nm cannot hold a centred Via2 with its Metal3 endcap"
            }
            set members [expr {[dict exists $group_of $net] ? [dict get $group_of $net] : [list $net]}]
            set lefts [lmap member $members {lindex [dict get $tracks $member] 0}]
            set rights [lmap member $members {lindex [dict get $tracks $member] 1}]
            lassign [dict get $tracks $net] x1 x2
            if {$x1 >= $edge} {
                set run [list $edge [tcl::mathfunc::max {*}$rights]]
            } elseif {$x2 <= $edge} {
                set run [list [tcl::mathfunc::min {*}$lefts] $edge]
            } else {
                error "route_channel: track $net lies across the bundle edge at $edge"
            }
            dict lappend runs $net [list {*}$run $bottom $top]
        }
    }
    dict for {net track} $tracks {
        if {![dict exists $runs $net] || [llength [dict get $runs $net]] < 2} {
            error "route_channel: track $net joins fewer than two rails"
        }
    }

    # spans, shared within a group
    set spans [dict create]
    dict for {net pieces} $runs {
        set members [expr {[dict exists $group_of $net] ? [dict get $group_of $net] : [list $net]}]
        set low {}
        set high {}
        foreach member $members {
            foreach run [dict get $runs $member] {
                lappend low [lindex $run 2]
                lappend high [lindex $run 3]
            }
        }
        dict set spans $net [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
    }

    # rails, tracks, then the cuts
    set boxes [dict create]
    dict for {net pieces} $runs {
        foreach run $pieces {
            lassign $run left right bottom top
            paint_box metal2 $left $bottom $right $top
        }
        lassign [dict get $tracks $net] x1 x2
        lassign [dict get $spans $net] low high
        paint_box metal3 $x1 $low $x2 $high
        dict set boxes $net [list $x1 $low $x2 $high]
    }
    dict for {net pieces} $runs {
        lassign [dict get $tracks $net] x1 x2
        foreach run $pieces {
            via2_at [expr {($x1 + $x2) / 2}] [expr {([lindex $run 2] + [lindex $run 3]) / 2}]
        }
    }
    return $boxes
}

# Metal3 strip of net over the box, tied by a Via2 to every rail of that
# net whose run to its track passes under the whole strip. It keeps what
# lies beyond a matched group of tracks away from the group's outer tracks.
proc venda::channel_shield {net box tracks bundles} {
    lassign $box x1 y1 x2 y2
    check_grid channel_shield $x1 $y1 $x2 $y2
    if {![dict exists $tracks $net]} {
        error "channel_shield: net $net has no track"
    }
    set track_right [lindex [dict get $tracks $net] 1]

    set cuts {}
    foreach bundle $bundles {
        lassign $bundle rails edge
        if {![dict exists $rails $net]} {
            continue
        }
        lassign [dict get $rails $net] bottom top
        if {$bottom < $y1 || $top > $y2 || $x1 < $track_right || $x2 > $edge} {
            continue
        }
        lappend cuts [expr {($bottom + $top) / 2}]
    }
    if {[llength $cuts] == 0} {
        error "channel_shield: no rail of $net runs under the strip"
    }

    paint_box metal3 $x1 $y1 $x2 $y2
    foreach y $cuts {
        via2_at [expr {($x1 + $x2) / 2}] $y
    }
}
