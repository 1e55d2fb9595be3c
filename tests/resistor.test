# ----------------------------------------------------------------------------
# resistor.test    rppd array options and a drawn pair read back
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

proc pair_options {args} {
    concat [venda::rppd_defaults] [list -w 1.0 -l 5.0 -pattern DABBAABBAD \
        -nets {A {P1 N1} B {P2 N2}}] $args
}

# ============================================================================
# Option checks
# ============================================================================

test option-no-end-dummy {pattern without a dummy at one end} -body {
    venda::rppd_array -pattern DAAB -nets {A {P N} B {Q R}}
} -returnCodes error -match glob -result "*needs dummies at both ends*"

test option-lower-case {pattern with a lower-case role} -body {
    venda::rppd_array -pattern DAaD -nets {A {P N}}
} -returnCodes error -match glob -result "*needs dummies at both ends*"

test option-width-off-grid {W off the 5 nm grid} -body {
    venda::rppd_array -w 0.502 -pattern DAD -nets {A {P N}}
} -returnCodes error -match glob -result "*off the 5 nm grid*"

test option-length-off-grid {L off the 5 nm grid} -body {
    venda::rppd_array -l 10.001 -pattern DAD -nets {A {P N}}
} -returnCodes error -match glob -result "*off the 5 nm grid*"

test option-width-narrow {W one grid step under Rppd.a} -body {
    venda::rppd_array -w 0.495 -pattern DAD -nets {A {P N}}
} -returnCodes error -match glob -result "*W of 495 nm is under the kit minimum of 500 nm*"

test option-length-short {L one grid step under the SalBlock minimum} -body {
    venda::rppd_array -l 0.495 -pattern DAD -nets {A {P N}}
} -returnCodes error -match glob -result "*L of 495 nm is under the kit minimum of 500 nm*"

test option-space {segment space one grid step under the poly space} -body {
    venda::rppd_array -space 0.175 -pattern DAD -nets {A {P N}}
} -returnCodes error -match glob -result "*space of 175 nm is under 180 nm*"

test option-no-nets {role without terminal nets} -body {
    venda::rppd_array -pattern DABD -nets {A {P N}}
} -returnCodes error -match glob -result "*role B has no nets*"

test option-one-net {role with one terminal net} -body {
    venda::rppd_array -pattern DAD -nets {A P}
} -returnCodes error -match glob -result "*role A needs two terminal nets*"

test option-shorted {role with the same net at both ends} -body {
    venda::rppd_array -pattern DAAD -nets {A {P P}}
} -returnCodes error -match glob -result "*role A has P at both ends*"

test option-unknown {unknown option} -body {
    venda::rppd_array -width 1.0 -pattern DAD -nets {A {P N}}
} -returnCodes error -match glob -result "*rppd_array: unknown option -width*"

# ============================================================================
# Plan
# ============================================================================

test plan-joins {neighbours bridged on Metal1, at alternating ends} -body {
    dict get [venda::rppd_plan [pair_options]] joins
} -result {{bottom 4} {top 2} {top 6}}

test plan-bundles {join tracks nearest the row, then terminals and bulk} -body {
    set plan [venda::rppd_plan [pair_options]]
    list [dict get $plan bundles bottom] [dict get $plan bundles top]
} -result {{B:2 VSS P1 P2 N2 N1} {A:1 A:3 VSS}}

test plan-odd-chain {three segments end at the top} -body {
    set plan [venda::rppd_plan [concat [venda::rppd_defaults] \
        [list -pattern DAAAD -nets {A {P N}} -dummy VDD]]]
    list [dict get $plan bundles bottom] [dict get $plan bundles top]
} -result {{VDD P VSS} {VDD N VSS}}

# ============================================================================
# Interdigitated pair read back
# ============================================================================

set script [makeFile [string map [list @LIB@ [list [file join $support::root lib]]] {
lappend auto_path @LIB@
package require venda
venda::cell_begin rppd_pair
set pair [venda::rppd_array -w 0.8 -l 5.0 -pattern DABBAABBAD -nets {A {P1 N1} B {P2 N2}}]
set bounds [dict get $pair bounds]
set index 1
foreach net {P1 N1 P2 N2 VSS} {
    lassign [dict get $pair bottom_rails $net] bottom top
    venda::port_label $net metal2 [lindex $bounds 0] $bottom [lindex $bounds 2] $top $index
    incr index
}
venda::cell_end rppd_pair
quit -noprompt
}] rppd_pair.tcl]
set folder [support::generate $script]
set layout [magfile::read [file join $folder build mag rppd_pair.mag]]
set bodies [lsort -integer -index 0 [magfile::layer_rects $layout ppolyres]]

# Conducting rectangles as {layer rect piece}, joined rectangle by
# rectangle with the resistor bodies left out, so each segment end is a
# piece of its own.
proc pieces {layout} {
    set joined [dict create]
    foreach {a b} {
        poly poly  poly polycont  polycont metal1  metal1 metal1  metal1 via1
        via1 metal2  metal2 metal2  psubdiff psubdiff  psubdiff psubdiffcont
        psubdiffcont metal1
    } {
        dict set joined $a,$b 1
        dict set joined $b,$a 1
    }
    set items {}
    foreach layer {poly polycont metal1 via1 metal2 psubdiff psubdiffcont} {
        foreach rect [magfile::layer_rects $layout $layer] {
            lappend items [list $layer $rect]
        }
    }
    set count [llength $items]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] layer_i rect_i
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $items $j] layer_j rect_j
            if {![dict exists $joined $layer_i,$layer_j] || ![magfile::touch $rect_i $rect_j]} {
                continue
            }
            set root_i [magfile::find_root $parent $i]
            set root_j [magfile::find_root $parent $j]
            if {$root_i != $root_j} {
                lset parent $root_j $root_i
            }
        }
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [concat [lindex $items $index] [magfile::find_root $parent $index]]
    }
    return $result
}

# Piece of the poly head that meets a body edge at height y.
proc end_piece {pieces body y} {
    lassign $body x1 y1 x2 y2
    set edge [list $x1 $y $x2 $y]
    foreach item $pieces {
        lassign $item layer rect piece
        if {$layer eq "poly" && [magfile::touch $rect $edge]} {
            return $piece
        }
    }
    error "no head at $edge"
}

# Net name of each labelled piece.
proc piece_names {layout pieces} {
    set names [dict create]
    foreach label [dict get $layout labels] {
        lassign $label label_layer x y text
        foreach item $pieces {
            lassign $item layer rect piece
            if {$layer eq $label_layer && [magfile::inside [list $x $y] $rect]} {
                dict set names $piece $text
            }
        }
    }
    return $names
}

# Walks from the piece named start through the segments of a role and
# returns the segment indices in order and the net where the walk stops.
proc walk {ends names start members} {
    set here [lindex [dict keys [dict filter $names value $start]] 0]
    set path [list $start]
    set left $members
    while {[llength $left] > 0} {
        set next ""
        foreach index $left {
            lassign [dict get $ends $index] bottom top
            if {$bottom == $here} {
                set next $index
                set here $top
                break
            } elseif {$top == $here} {
                set next $index
                set here $bottom
                break
            }
        }
        if {$next eq ""} {
            break
        }
        lappend path $next
        set left [lsearch -all -inline -not -exact $left $next]
        if {[dict exists $names $here]} {
            break
        }
    }
    lappend path [expr {[dict exists $names $here] ? [dict get $names $here] : "open"}]
    return $path
}

set pieces [pieces $layout]
set names [piece_names $layout $pieces]
set ends [dict create]
set index 0
foreach body $bodies {
    dict set ends $index [list [end_piece $pieces $body [lindex $body 1]] \
        [end_piece $pieces $body [lindex $body 3]]]
    incr index
}

test pair-segments {ten segments} -body {
    llength $bodies
} -result 10

test pair-size {every body 0.8 um wide and 5.0 um long} -body {
    lsort -unique [lmap body $bodies {
        lassign $body x1 y1 x2 y2
        list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }]
} -result {{800 5000}}

test pair-pitch {segments 0.5 um apart} -body {
    set lefts [lmap body $bodies {lindex $body 0}]
    lsort -unique [lmap a [lrange $lefts 0 end-1] b [lrange $lefts 1 end] {expr {$b - $a}}]
} -result 1300

test pair-series-a {A in series from P1 to N1} -body {
    walk $ends $names P1 {1 4 5 8}
} -result {P1 1 4 5 8 N1}

test pair-series-b {B in series from P2 to N2} -body {
    walk $ends $names P2 {2 3 6 7}
} -result {P2 2 3 6 7 N2}

test pair-dummies {both ends of both dummies on VSS} -body {
    lmap index {0 9} {
        lmap piece [dict get $ends $index] {
            expr {[dict exists $names $piece] ? [dict get $names $piece] : "open"}
        }
    }
} -result {{VSS VSS} {VSS VSS}}

test pair-inner-nodes {every inner node joins exactly two segments} -body {
    set count [dict create]
    dict for {index pair} $ends {
        foreach piece $pair {
            if {![dict exists $names $piece]} {
                dict incr count $piece
            }
        }
    }
    lsort -unique [dict values $count]
} -result 2

test pair-no-marks {no group or role labels on the segments} -body {
    llength [lmap label [dict get $layout labels] {
        if {![regexp {^(group|role)=} [lindex $label 3]]} continue
        set label
    }]
} -result 0

# ============================================================================
# Labelled pair read back
# ============================================================================

set script [makeFile [string map [list @LIB@ [list [file join $support::root lib]]] {
lappend auto_path @LIB@
package require venda
venda::cell_begin rppd_marked
set pair [venda::rppd_array -w 1.0 -l 6.0 -pattern DABBAD -nets {A {P1 N1} B {P2 N2}} -group load]
venda::cell_end rppd_marked
quit -noprompt
}] rppd_marked.tcl]
set marked_folder [support::generate $script]
set marked [magfile::read [file join $marked_folder build mag rppd_marked.mag]]
set marked_bodies [lsort -integer -index 0 [magfile::layer_rects $marked ppolyres]]

test marked-roles {group and role on every body, dummies included} -body {
    support::body_marks $marked $marked_bodies
} -result {{group=load role=D} {group=load role=A} {group=load role=B} {group=load role=B} {group=load role=A} {group=load role=D}}

test marked-centre {marks at the centre of each body} -body {
    set offsets {}
    foreach body $marked_bodies {
        lassign $body x1 y1 x2 y2
        foreach label [dict get $marked labels] {
            lassign $label layer x y text
            if {[string match role=* $text] && [magfile::inside [list $x $y] $body]} {
                lappend offsets [list [expr {2 * $x - $x1 - $x2}] [expr {2 * $y - $y1 - $y2}]]
            }
        }
    }
    lsort -unique $offsets
} -result {{0 0}}

cleanupTests
