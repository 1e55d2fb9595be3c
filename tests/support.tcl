# ----------------------------------------------------------------------------
# support.tcl    Shared helpers of the generator tests
# ----------------------------------------------------------------------------

namespace eval support {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

source [file join $support::root tools magfile.tcl]
lappend auto_path [file join $support::root lib]
package require venda

# Runs a generator script in a fresh folder and returns that folder.
proc support::generate {script} {
    variable magicrc
    set folder [file join [tcltest::temporaryDirectory] [file rootname [file tail $script]]]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null >& magic.out
    } finally {
        cd $here
    }
    return $folder
}

# Islands of one diffusion type with their gates, SA, SB and role marks.
proc support::islands {layout type} {
    set diff [expr {$type eq "pmos" ? {pdiff pdiffc pmos} : {ndiff ndiffc nmos}}]
    set gates [magfile::layer_rects $layout $type]
    set result {}
    foreach box [magfile::clusters [magfile::layer_rects $layout $diff]] {
        set inner {}
        foreach gate $gates {
            if {[magfile::touch $gate $box]} {
                lappend inner $gate
            }
        }
        if {[llength $inner] != 1} {
            error "island $box holds [llength $inner] gates"
        }
        set gate [lindex $inner 0]
        set role ""
        set group ""
        foreach label [dict get $layout labels] {
            lassign $label layer x y text
            if {$layer ne "comment" || ![magfile::inside [list $x $y] $gate]} {
                continue
            }
            if {$text eq "role=D"} {
                continue
            } elseif {[string match role=* $text]} {
                set role [string range $text 5 end]
            } elseif {[string match group=* $text]} {
                set group [string range $text 6 end]
            }
        }
        lappend result [dict create box $box gate $gate role $role group $group \
            sa [expr {[lindex $gate 0] - [lindex $box 0]}] \
            sb [expr {[lindex $box 2] - [lindex $gate 2]}]]
    }
    return $result
}

# Smallest distance from any matched gate to the n-well edge, per side.
proc support::well_distances {layout islands} {
    set wells [magfile::layer_rects $layout nwell]
    if {[llength $wells] != 1} {
        error "expected one n-well rectangle, found [llength $wells]"
    }
    lassign [lindex $wells 0] wx1 wy1 wx2 wy2
    set left {}
    set bottom {}
    set right {}
    set top {}
    foreach island $islands {
        if {[dict get $island role] eq ""} {
            continue
        }
        lassign [dict get $island gate] gx1 gy1 gx2 gy2
        lappend left [expr {$gx1 - $wx1}]
        lappend bottom [expr {$gy1 - $wy1}]
        lappend right [expr {$wx2 - $gx2}]
        lappend top [expr {$wy2 - $gy2}]
    }
    return [list [tcl::mathfunc::min {*}$left] [tcl::mathfunc::min {*}$bottom] \
        [tcl::mathfunc::min {*}$right] [tcl::mathfunc::min {*}$top]]
}

# Islands of one row: those whose active shares the bottom edge of a
# labelled member of the group, dummies included.
proc support::row {islands group} {
    set bottom ""
    foreach island $islands {
        if {[dict get $island group] eq $group} {
            set bottom [lindex [dict get $island box] 1]
        }
    }
    return [lmap island $islands {
        if {[lindex [dict get $island box] 1] != $bottom} continue
        set island
    }]
}

proc support::roles {islands} {
    return [join [lmap island $islands {
        expr {[dict get $island role] eq "" ? "D" : [dict get $island role]}
    }] ""]
}

proc support::pitches {islands} {
    set result {}
    set previous ""
    foreach island $islands {
        set x [lindex [dict get $island box] 0]
        if {$previous ne ""} {
            lappend result [expr {$x - $previous}]
        }
        set previous $x
    }
    return [lsort -unique $result]
}

# Metal1 straps of a row with the via1 cuts on each; the tie ring, which
# touches the tie contacts, is left out.
proc support::straps {layout type} {
    set contact [expr {$type eq "pmos" ? "pdiffc" : "ndiffc"}]
    set ties [magfile::layer_rects $layout {nsubdiffcont psubdiffcont}]
    set contacts [magfile::layer_rects $layout $contact]
    set vias [magfile::layer_rects $layout via1]
    set result {}
    foreach box [magfile::clusters [magfile::layer_rects $layout \
            [list metal1 $contact polycont via1 nsubdiffcont psubdiffcont]]] {
        if {[touches_any $box $ties]} {
            continue
        }
        set cuts [lmap via $vias {
            if {![magfile::inside [lrange $via 0 1] $box] || ![magfile::inside [lrange $via 2 3] $box]} continue
            set via
        }]
        lappend result [dict create box $box vias $cuts diffusion [touches_any $box $contacts]]
    }
    return $result
}

proc support::touches_any {box rects} {
    foreach rect $rects {
        if {[magfile::touch $rect $box]} {
            return 1
        }
    }
    return 0
}

# Rails found from the port labels on Metal2, as net -> {bottom top}.
proc support::rails {layout} {
    set rails [dict create]
    set boxes [magfile::clusters [magfile::layer_rects $layout {metal2 via1}]]
    foreach label [dict get $layout labels] {
        lassign $label layer x y text
        if {$layer ne "metal2"} {
            continue
        }
        foreach box $boxes {
            if {[magfile::inside [list $x $y] $box]} {
                dict set rails $text [list [lindex $box 1] [lindex $box 3]]
            }
        }
    }
    return $rails
}

# Nets of the rails under the vias of a strap.
proc support::strap_nets {strap rails} {
    set nets {}
    foreach via [dict get $strap vias] {
        set y [expr {([lindex $via 1] + [lindex $via 3]) / 2}]
        dict for {net span} $rails {
            if {$y >= [lindex $span 0] && $y <= [lindex $span 1]} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Diffusion straps that lie over one island.
proc support::island_straps {island straps} {
    lassign [dict get $island box] x1 y1 x2 y2
    return [lmap strap $straps {
        lassign [dict get $strap box] sx1 sy1 sx2 sy2
        if {![dict get $strap diffusion] || $sx1 < $x1 || $sx2 > $x2} continue
        set strap
    }]
}

# Centroid of the gates of one role, in nm.
proc support::centroid {islands role} {
    set x 0
    set y 0
    set count 0
    foreach island $islands {
        if {[dict get $island role] ne $role} {
            continue
        }
        lassign [dict get $island gate] x1 y1 x2 y2
        incr x [expr {$x1 + $x2}]
        incr y [expr {$y1 + $y2}]
        incr count
    }
    return [list [expr {$x / (2.0 * $count)}] [expr {$y / (2.0 * $count)}]]
}

# Group and role label texts inside each body, sorted, body by body.
proc support::body_marks {layout bodies} {
    lmap body $bodies {
        set texts {}
        foreach label [dict get $layout labels] {
            lassign $label layer x y text
            if {[regexp {^(group|role)=} $text] && [magfile::inside [list $x $y] $body]} {
                lappend texts $text
            }
        }
        lsort $texts
    }
}
