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
            if {[string match role=* $text]} {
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
