# ----------------------------------------------------------------------------
# generators.test    Layout generator tests read back from layouts
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# ============================================================================
# Split-finger patterns
# ============================================================================

test pattern-2to8 {1:4 library mirror drawn 2:8} -body {
    venda::mirror_pattern 2 8 2
} -result DDBBABBBBABBDD

test pattern-8to2 {read-out mirror drawn 8:2} -body {
    venda::mirror_pattern 8 2 2
} -result DDAABAAAABAADD

test pattern-odd-total {odd device takes the centre} -body {
    venda::mirror_pattern 1 4 1
} -result DBBABBD

test pattern-no-split {1:1 has no symmetric split} -body {
    venda::mirror_pattern 1 1 1
} -returnCodes error -match glob -result "*no symmetric split*"

test pattern-odd-pair {3:3 has no symmetric split} -body {
    venda::mirror_pattern 3 3 1
} -returnCodes error -match glob -result "*no symmetric split*"

test pattern-no-dummies {dummies are required} -body {
    venda::mirror_pattern 2 8 0
} -returnCodes error -match glob -result "*positive*"

# ============================================================================
# Option checks
# ============================================================================

test option-sa-short {SA one grid step under the contacted minimum} -body {
    venda::finger_array -sa 0.335 -pattern DAD -group g -nets {A {gate G drain D source S}}
} -returnCodes error -match glob -result "*under the contacted minimum*"

test option-length-short {L one grid step under the strapped minimum} -body {
    venda::finger_array -l 0.545 -pattern DAD -group g -nets {A {gate G drain D source S}}
} -returnCodes error -match glob -result "*under the strapped minimum*"

test option-off-grid {width off the 5 nm grid} -body {
    venda::finger_array -w 4.002 -pattern DAD -group g -nets {A {gate G drain D source S}}
} -returnCodes error -match glob -result "*off the 5 nm grid*"

test option-no-end-dummy {pattern without a dummy at one end} -body {
    venda::finger_array -pattern DAAB -group g -nets {A {gate G drain D source S}}
} -returnCodes error -match glob -result "*needs dummies at both ends*"

test option-unknown {unknown option} -body {
    venda::finger_array -widths 4 -pattern DAD -group g
} -returnCodes error -match glob -result "*unknown option*"

test option-no-group {group name required} -body {
    venda::finger_array -pattern DAD -nets {A {gate G drain D source S}}
} -returnCodes error -match glob -result "*group name*"

test option-matched-garbled {matched flag that is no boolean} -body {
    venda::finger_array -matched maybe -pattern DAD -group g -nets {A {gate G drain D source S}}
} -returnCodes error -match glob -result "*-matched must be 0 or 1*"

test option-uniform-garbled {uniform flag that is no boolean} -body {
    venda::finger_array -uniform 2x -pattern DAD -group g -nets {A {gate G drain D source S}}
} -returnCodes error -match glob -result "*-uniform must be 0 or 1*"

test option-cascode-gate-taken {cascode gate on the output net} -body {
    venda::current_mirror -ratio {8 2} -w 8.0 -l 3.0 -cascode {12.0 0.6 2} \
        -cascode_gate OUT -input RBL -output OUT -supply VDD -group g
} -returnCodes error -match glob -result "*cascode gate OUT is already a net of the mirror*"

test option-cascode-gate-internal {cascode gate on an internal node} -body {
    venda::current_mirror -ratio {8 2} -w 8.0 -l 3.0 -cascode {12.0 0.6 2} \
        -cascode_gate YD -input RBL -output OUT -supply VDD -group g
} -returnCodes error -match glob -result "*cascode gate YD is already a net of the mirror*"

# ============================================================================
# Unmatched rows
# ============================================================================

proc plain_plan {pattern args} {
    venda::row_plan [concat [venda::row_defaults] [list -pattern $pattern -matched 0 \
        -nets {A {gate EN drain X source VDD} B {gate ENB drain Y source VDD}}] $args]
}

test plain-no-dummies {unmatched row without dummies or group} -body {
    dict get [plain_plan AB] count
} -result 2

test plain-dummies-allowed {unmatched row may still end in dummies} -body {
    dict get [plain_plan DABD -group switches] count
} -result 4

test plain-dummies-only {unmatched row of dummies alone fails} -body {
    plain_plan DD
} -returnCodes error -match glob -result "*needs at least one role*"

test plain-empty {unmatched row without a pattern fails} -body {
    plain_plan ""
} -returnCodes error -match glob -result "*needs at least one role*"

test plain-garbled {unmatched row with a lower-case role fails} -body {
    plain_plan Ab
} -returnCodes error -match glob -result "*only capital letters*"

test plain-matched-keeps-dummies {matched row still needs end dummies} -body {
    venda::row_plan [concat [venda::row_defaults] [list -pattern AB -matched 1 -group g \
        -nets {A {gate EN drain X source VDD} B {gate ENB drain Y source VDD}}]]
} -returnCodes error -match glob -result "*needs dummies at both ends*"

# ============================================================================
# Bundle reach
# ============================================================================

test reach-down {farthest rail below, in both orders} -body {
    list [venda::bundle_reach {X {-1000 -600} Y {-1900 -1500}} 0 -1] \
        [venda::bundle_reach {Y {-1900 -1500} X {-1000 -600}} 0 -1]
} -result {1900 1900}

test reach-up {farthest rail above, in both orders} -body {
    list [venda::bundle_reach {X {600 1000} Y {1500 1900}} 0 1] \
        [venda::bundle_reach {Y {1500 1900} X {600 1000}} 0 1]
} -result {1900 1900}

# ============================================================================
# Differential pair options
# ============================================================================

proc pair {args} {
    venda::diff_pair -inputs {INP INN} -drains {P Q} -tail S {*}$args
}

test pair-units-zero {no ABBA unit} -body {
    pair -units 0
} -returnCodes error -match glob -result "*-units must be a whole number of 1 or more, not 0*"

test pair-units-garbled {units that are no number} -body {
    pair -units two
} -returnCodes error -match glob -result "*-units must be a whole number*"

test pair-dummies-zero {no end dummies} -body {
    pair -dummies 0
} -returnCodes error -match glob -result "*-dummies must be a whole number of 1 or more*"

test pair-no-tail {tail net missing} -body {
    venda::diff_pair -inputs {INP INN} -drains {P Q}
} -returnCodes error -match glob -result "*tail net is required*"

test pair-one-input {input list of one net} -body {
    pair -inputs INP
} -returnCodes error -match glob -result "*-inputs needs two gate nets*"

test pair-three-drains {drain list of three nets} -body {
    pair -drains {P Q R}
} -returnCodes error -match glob -result "*-drains needs two drain nets*"

test pair-same-drain {one net on both drains} -body {
    pair -drains {P P}
} -returnCodes error -match glob -result "*names P twice*"

test pair-tail-drain {tail on a drain} -body {
    pair -tail Q
} -returnCodes error -match glob -result "*tail Q is also a drain*"

test pair-type {unknown device type} -body {
    pair -type npn
} -returnCodes error -match glob -result "*type must be pmos or nmos*"

test pair-unknown {unknown option} -body {
    pair -fingers 4
} -returnCodes error -match glob -result "*diff_pair: unknown option -fingers*"

# ============================================================================
# Channel options
# ============================================================================

test channel-slots {tracks side by side, an empty name keeps a slot} -body {
    venda::channel_tracks {A "" B} 1000
} -result {A {1000 1300} B {2200 2500}}

test channel-narrow {track one grid step under the Via2 endcap} -body {
    venda::channel_tracks {A B} 0 -width 285
} -returnCodes error -match glob -result "*cannot hold a Via2*"

test channel-odd-width {track whose centre is off the grid} -body {
    venda::channel_tracks {A B} 0 -width 295
} -returnCodes error -match glob -result "*centre off the grid*"

test channel-space {track space one grid step under M3.b} -body {
    venda::channel_tracks {A B} 0 -space 205
} -returnCodes error -match glob -result "*space of 205 nm is under 210 nm*"

test channel-wide-space {wide tracks one grid step under M3.e} -body {
    venda::channel_tracks {A B} 0 -width 400 -space 235
} -returnCodes error -match glob -result "*space of 235 nm is under 240 nm*"

test channel-twice {net with two tracks} -body {
    venda::channel_tracks {A B A} 0
} -returnCodes error -match glob -result "*net A has two tracks*"

test channel-empty {no net at all} -body {
    venda::channel_tracks {"" ""} 0
} -returnCodes error -match glob -result "*no net*"

test channel-off-grid {start off the grid} -body {
    venda::channel_tracks {A} 1002
} -returnCodes error -match glob -result "*off the 5 nm grid*"

test channel-unknown {unknown option} -body {
    venda::channel_tracks {A} 0 -pitch 600
} -returnCodes error -match glob -result "*unknown option -pitch*"

set tracks [dict create A {1000 1300} B {1600 1900}]
set upper [list [dict create A {0 400} B {-700 -300}] 500]
set lower [list [dict create A {-2000 -1600} B {-2700 -2300}] 500]

test route-one-rail {track that joins one rail} -body {
    venda::route_channel $tracks [list $upper]
} -returnCodes error -match glob -result "*track A joins fewer than two rails*"

test route-thin-rail {rail one even step under the Via2 endcap} -body {
    venda::route_channel $tracks [list $upper [list [dict create A {-2000 -1720}] 500]]
} -returnCodes error -match glob -result "*rail A of 280 nm cannot hold*"

test route-across {track across the bundle edge} -body {
    venda::route_channel $tracks [list $upper [list [lindex $lower 0] 1100]]
} -returnCodes error -match glob -result "*track A lies across the bundle edge*"

test route-group-no-track {group net without a track} -body {
    venda::route_channel $tracks [list $upper $lower] {{A C}}
} -returnCodes error -match glob -result "*group net C has no track*"

test route-two-groups {net in two groups} -body {
    venda::route_channel $tracks [list $upper $lower] {{A B} {A}}
} -returnCodes error -match glob -result "*net A is in two groups*"

test route-garbled-bundle {bundle without its edge} -body {
    venda::route_channel $tracks [list [lindex $upper 0]]
} -returnCodes error -match glob -result "*pair of rails and edge*"

test shield-no-rail {shield with no rail of its net beneath} -body {
    venda::channel_shield A {600 -2000 900 400} $tracks [list $upper $lower]
} -returnCodes error -match glob -result "*no rail of A runs under the strip*"

test shield-no-track {shield of a net without a track} -body {
    venda::channel_shield C {600 -2000 900 400} $tracks [list $upper $lower]
} -returnCodes error -match glob -result "*net C has no track*"

test place-corner {unknown corner} -body {
    venda::place {venda::finger_array} 0 0 top
} -returnCodes error -match glob -result "*corner must be ne, nw, se or sw*"

test place-off-grid {point off the grid} -body {
    venda::place {venda::finger_array} 0 1003
} -returnCodes error -match glob -result "*off the 5 nm grid*"

# ============================================================================
# Read-out mirror
# ============================================================================

set folder [support::generate [file join $support::root cells readout_mirror.tcl]]
set layout [magfile::read [file join $folder build mag readout_mirror.mag]]
set islands [support::islands $layout pmos]
set mirror_row [support::row $islands readout]
set cascode_row [support::row $islands readout_cascode]

test readout-islands {8:4 mirror row, two dummies at each end} -body {
    support::roles $mirror_row
} -result DDABAABAABAABADD

test readout-cascode-islands {16:8 cascode row, two dummies at each end} -body {
    support::roles $cascode_row
} -result DDABAABAABAABAABAABAABAABADD

test readout-all-islands {no island outside the two rows} -body {
    expr {[llength $islands] - [llength $mirror_row] - [llength $cascode_row]}
} -result 0

test readout-pitch {one pitch in each row} -body {
    list [support::pitches $mirror_row] [support::pitches $cascode_row]
} -result {4220 1820}

test readout-sa-sb {SA equals SB on every island} -body {
    lsort -unique [lmap island $islands {list [dict get $island sa] [dict get $island sb]}]
} -result {{400 400}}

test readout-well {well edge at least 3.0 um from every matched gate} -body {
    set distances [support::well_distances $layout $islands]
    expr {[tcl::mathfunc::min {*}$distances] >= 3000}
} -result 1

test readout-ports {ports labelled on Metal2} -body {
    lsort [lmap label [dict get $layout labels] {
        if {[lindex $label 0] ne "metal2"} continue
        lindex $label 3
    }]
} -result {OUT RBL VB VDD}

test readout-gds {GDS written} -body {
    expr {[file size [file join $folder build gds readout_mirror.gds]] > 1000}
} -result 1

# ============================================================================
# Load pair
# ============================================================================

set folder [support::generate [file join $support::root cells load_pair.tcl]]
set layout [magfile::read [file join $folder build mag load_pair.mag]]
set bodies [lsort -integer -index 0 [magfile::layer_rects $layout ppolyres]]

test load-bodies {six bodies of W 4.2 um and L 52 um} -body {
    list [llength $bodies] [lsort -unique [lmap body $bodies {
        lassign $body x1 y1 x2 y2
        list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }]]
} -result {6 {{4200 52000}}}

test load-roles {D A B B A D with group labels} -body {
    support::body_marks $layout $bodies
} -result {{group=load role=D} {group=load role=A} {group=load role=B} {group=load role=B} {group=load role=A} {group=load role=D}}

test load-ports {ports labelled on Metal2} -body {
    lsort [lmap label [dict get $layout labels] {
        if {[lindex $label 0] ne "metal2"} continue
        lindex $label 3
    }]
} -result {VM VR VSS}

test load-gds {GDS written} -body {
    expr {[file size [file join $folder build gds load_pair.gds]] > 1000}
} -result 1

# ============================================================================
# Library mirror 1:4
# ============================================================================

set folder [support::generate [file join $support::root cells mirror_1to4.tcl]]
set layout [magfile::read [file join $folder build mag mirror_1to4.mag]]
set islands [support::islands $layout pmos]

test mirror-islands {2:8 with two dummies at each end} -body {
    support::roles $islands
} -result DDBBABBBBABBDD

test mirror-sa-sb {SA equals SB on every island} -body {
    lsort -unique [lmap island $islands {list [dict get $island sa] [dict get $island sb]}]
} -result {{400 400}}

test mirror-well {well edge at least 3.0 um from every matched gate} -body {
    expr {[tcl::mathfunc::min {*}[support::well_distances $layout $islands]] >= 3000}
} -result 1

test mirror-straps-stepped {without -uniform each strap ends at its own rail} -body {
    set straps [support::straps $layout pmos]
    llength [lsort -unique [lmap strap $straps {lindex [dict get $strap box] 1}]]
} -result 3

# ============================================================================
# NMOS array
# ============================================================================

set folder [support::generate [file join $support::root tests cases nmos_pair.tcl]]
set layout [magfile::read [file join $folder build mag nmos_pair.mag]]
set islands [support::islands $layout nmos]

test nmos-islands {pair with dummies} -body {
    support::roles $islands
} -result DABBAD

test nmos-sa-sb {SA equals SB at 0.5 um} -body {
    lsort -unique [lmap island $islands {list [dict get $island sa] [dict get $island sb]}]
} -result {{500 500}}

test nmos-ring {substrate ring, no n-well} -body {
    list [llength [magfile::layer_rects $layout psubdiff]] [llength [magfile::layer_rects $layout nwell]]
} -match glob -result {[1-9]* 0}

# ============================================================================
# PMOS differential pair
# ============================================================================

set folder [support::generate [file join $support::root tests cases diff_pair_case.tcl]]
set layout [magfile::read [file join $folder build mag diff_pair_case.mag]]
set islands [support::islands $layout pmos]
set matched [lmap island $islands {if {[dict get $island role] eq ""} continue; set island}]
set straps [support::straps $layout pmos]
set rails [support::rails $layout]

test pair-islands {ABBA twice, two dummies at each end} -body {
    support::roles $islands
} -result DDABBAABBADD

test pair-sa-sb {SA equals SB, one SA across the group} -body {
    lsort -unique [lmap island $matched {
        list [dict get $island group] [dict get $island sa] [dict get $island sb]
    }]
} -result {{pair 400 400}}

test pair-centroid {centroids of A and B coincide} -body {
    expr {[support::centroid $islands A] eq [support::centroid $islands B]}
} -result 1

test pair-well {well edge at least 3.0 um from every matched gate, each side} -body {
    lmap distance [support::well_distances $layout $islands] {expr {$distance >= 3000}}
} -result {1 1 1 1}

test pair-one-via {one via per strap} -body {
    lsort -unique [lmap strap $straps {llength [dict get $strap vias]}]
} -result 1

test pair-strap-ends {every strap ends 150 nm past the farthest rail} -body {
    set farthest [tcl::mathfunc::min {*}[lmap {net span} $rails {lindex $span 0}]]
    lsort -unique [lmap strap $straps {expr {$farthest - [lindex [dict get $strap box] 1]}}]
} -result 150

test pair-drain-straps {drain straps of A and B alike in number and span} -body {
    set spans [dict create P {} Q {}]
    foreach strap $straps {
        set net [support::strap_nets $strap $rails]
        if {$net in {P Q}} {
            dict lappend spans $net [lmap index {1 3} {lindex [dict get $strap box] $index}]
        }
    }
    list [llength [dict get $spans P]] [llength [dict get $spans Q]] \
        [llength [lsort -unique [concat [dict get $spans P] [dict get $spans Q]]]]
} -result {4 4 1}

test pair-tail {each matched island has its drain strap and one on the tail} -body {
    lsort -unique [lmap island $matched {
        set nets [lmap strap [support::island_straps $island $straps] {support::strap_nets $strap $rails}]
        list [dict get $island role] [lsort $nets]
    }]
} -result {{A {P S}} {B {Q S}}}

# Drain x and gate x of each matched island, in row order.
proc support::drain_sides {islands straps rails} {
    set result {}
    foreach island $islands {
        lassign [dict get $island gate] gx1 - gx2
        set gate_x [expr {($gx1 + $gx2) / 2.0}]
        foreach strap [island_straps $island $straps] {
            if {[strap_nets $strap $rails] ne "S"} {
                lassign [dict get $strap box] x1 - x2
                lappend result [list [expr {($x1 + $x2) / 2.0}] $gate_x [strap_nets $strap $rails]]
            }
        }
    }
    return [lsort -real -index 1 $result]
}

test pair-drains-outward {drains face the row end, the outermost device islands face inward} -body {
    set centre [expr {([lindex [dict get [lindex $islands 0] box] 0] \
        + [lindex [dict get [lindex $islands end] box] 2]) / 2.0}]
    lmap side [support::drain_sides $matched $straps $rails] {
        lassign $side drain_x gate_x
        expr {($drain_x - $gate_x) * ($gate_x - $centre) > 0}
    }
} -result {0 1 1 1 1 1 1 0}

# The net across the gap from each drain strap, counted per drain net.
test pair-drain-neighbours {P and Q see the same nets across their gaps} -body {
    set diffusion [lmap strap $straps {
        if {![dict get $strap diffusion]} continue
        lassign [dict get $strap box] x1 - x2
        list [expr {($x1 + $x2) / 2.0}] [support::strap_nets $strap $rails]
    }]
    set diffusion [lsort -real -index 0 $diffusion]
    set counts [dict create]
    foreach side [support::drain_sides $matched $straps $rails] {
        lassign $side drain_x gate_x net
        set position [lsearch -real -index 0 $diffusion $drain_x]
        set next [expr {$drain_x < $gate_x ? $position - 1 : $position + 1}]
        dict lappend counts $net [lindex $diffusion $next 1]
    }
    lmap net {P Q} {list $net [lsort [dict get $counts $net]]}
} -result {{P {Q Q S S}} {Q {P P S S}}}

test pair-ports {ports labelled on Metal2} -body {
    lsort [dict keys $rails]
} -result {INN INP P Q S VDD}

# ============================================================================
# NMOS differential pair
# ============================================================================

set folder [support::generate [file join $support::root tests cases diff_pair_nmos.tcl]]
set layout [magfile::read [file join $folder build mag diff_pair_nmos.mag]]
set islands [support::islands $layout nmos]
set matched [lmap island $islands {if {[dict get $island role] eq ""} continue; set island}]
set straps [support::straps $layout nmos]
set rails [support::rails $layout]

test pair-nmos-islands {ABBA once, one dummy at each end} -body {
    support::roles $islands
} -result DABBAD

test pair-nmos-tail {sources on the VSS rail as tail} -body {
    lsort -unique [lmap island $matched {
        set nets [lmap strap [support::island_straps $island $straps] {support::strap_nets $strap $rails}]
        list [dict get $island role] [lsort $nets]
    }]
} -result {{A {OUTN VSS}} {B {OUTP VSS}}}

test pair-nmos-drain-straps {drain straps of A and B share one span} -body {
    llength [lsort -unique [lmap strap $straps {
        if {[support::strap_nets $strap $rails] ni {OUTN OUTP}} continue
        lmap index {1 3} {lindex [dict get $strap box] $index}
    }]]
} -result 1

test pair-nmos-centroid {centroids of A and B coincide} -body {
    expr {[support::centroid $islands A] eq [support::centroid $islands B]}
} -result 1

test pair-nmos-ring {substrate ring, no n-well} -body {
    list [llength [magfile::layer_rects $layout psubdiff]] [llength [magfile::layer_rects $layout nwell]]
} -match glob -result {[1-9]* 0}

# ============================================================================
# Unmatched PMOS row
# ============================================================================

set script [makeFile [join [list \
    [list lappend auto_path [file join $support::root lib]] \
    {package require venda} \
    {venda::cell_begin plain_row} \
    {venda::finger_array -type pmos -w 1.0 -l 0.6 -pattern AB -matched 0 \
        -nets {A {gate EN drain X source VDD} B {gate ENB drain Y source VDD}}} \
    {venda::cell_end plain_row} \
    {quit -noprompt}] "\n"] plain_row.tcl]
set folder [support::generate $script]
set layout [magfile::read [file join $folder build mag plain_row.mag]]

test plain-islands {two islands, no dummies} -body {
    support::roles [support::islands $layout pmos]
} -result DD

test plain-no-marks {no group or role labels} -body {
    llength [lmap label [dict get $layout labels] {
        if {![regexp {^(group|role)=} [lindex $label 3]]} continue
        set label
    }]
} -result 0

test plain-well {well encloses the ring by the kit enclosure alone} -body {
    lassign [lindex [magfile::layer_rects $layout nwell] 0] wx1 wy1 wx2 wy2
    lassign [magfile::clusters [magfile::layer_rects $layout {nsubdiff nsubdiffcont}]] ring
    lassign $ring rx1 ry1 rx2 ry2
    list [expr {$rx1 - $wx1}] [expr {$ry1 - $wy1}] [expr {$wx2 - $rx2}] [expr {$wy2 - $ry2}]
} -result {240 240 240 240}

# ============================================================================
# Pair with a second supply rail
# ============================================================================

set script [makeFile [join [list \
    [list lappend auto_path [file join $support::root lib]] \
    "package require venda" \
    "venda::cell_begin pair_shield" \
    "venda::diff_pair -type pmos -inputs {INP INN} -drains {P Q} -tail S -rails {VDD P INP S INN Q VDD}" \
    "venda::cell_end pair_shield" \
    "quit -noprompt"] \n] pair_shield.tcl]
set folder [support::generate $script]
set layout [magfile::read [file join $folder build mag pair_shield.mag]]
set bundle [lsort -integer -index 1 [magfile::clusters [magfile::layer_rects $layout metal2]]]
set vias [magfile::layer_rects $layout via1]

test shield-rails {seven rails, the supply drawn twice} -body {
    llength $bundle
} -result 7

test shield-taps {lowest rail tied to the ring on both sides only} -body {
    set shield [lindex $bundle 0]
    llength [lmap via $vias {
        if {![magfile::inside [lrange $via 0 1] $shield]} continue
        set via
    }]
} -result 2

test shield-straps {no strap reaches the lowest rail} -body {
    set top [lindex $bundle 0 3]
    set lowest [tcl::mathfunc::min {*}[lmap strap [support::straps $layout pmos] {
        lindex [dict get $strap box] 1
    }]]
    expr {$lowest > $top}
} -result 1

# ============================================================================
# Sense comparator
# ============================================================================

set folder [support::generate [file join $support::root cells sense_comparator.tcl]]
set layout [magfile::read [file join $folder build mag sense_comparator.mag]]
set pmos_islands [support::islands $layout pmos]
set nmos_islands [support::islands $layout nmos]

# tracks of the main channel, left of the rows at x = 0
proc comparator_tracks {layout} {
    lsort -integer -index 0 [lmap track [magfile::clusters [magfile::layer_rects $layout {metal3 via2}]] {
        if {[lindex $track 2] > 0} continue
        set track
    }]
}

proc comparator_names {layout box} {
    set names {}
    foreach label [dict get $layout labels] {
        lassign $label layer x y text
        if {$layer eq "metal3" && [magfile::inside [list $x $y] $box]} {
            lappend names $text
        }
    }
    return $names
}

test comparator-ports {every port and both probe labels on metal} -body {
    lsort [lmap label [dict get $layout labels] {
        if {[lindex $label 0] ni {metal2 metal3}} continue
        list [lindex $label 3] [lindex $label 0]
    }]
} -result {{CLK metal3} {DOUT metal3} {INN metal2} {INP metal2} {PED metal3} {PREN metal3} {PREP metal3} {VDD metal3} {VSS metal3}}

test comparator-islands {80 PMOS and 35 NMOS islands} -body {
    list [llength $pmos_islands] [llength $nmos_islands]
} -result {80 35}

test comparator-groups {matched rows with dummies at both ends} -body {
    list [support::roles [support::row $pmos_islands pre_pair]] \
        [support::roles [support::row $pmos_islands pre_tail]] \
        [support::roles [support::row $pmos_islands pair]] \
        [support::roles [support::row $pmos_islands latch_p]] \
        [support::roles [support::row $nmos_islands latch_n]]
} -result {DDABBAABBAABBAABBAABBAABBADD DDTTTTTTTTTBRTTTTTTTTTDD DDABBADD DDABDBADD DDABBADD}

test comparator-load-rows {NMOS loads over two rows, replica in the middle} -body {
    set rows [dict create]
    foreach island $nmos_islands {
        if {[dict get $island group] ne "pre_load"} continue
        dict lappend rows [lindex [dict get $island box] 1] $island
    }
    set patterns {}
    foreach bottom [lsort -integer -decreasing [dict keys $rows]] {
        set members [lmap island $nmos_islands {
            if {[lindex [dict get $island box] 1] != $bottom} continue
            set island
        }]
        lappend patterns [support::roles $members]
    }
    set patterns
} -result {DABRBAD DBADABD}

test comparator-gates {gate length and width of each matched group} -body {
    lsort -unique [lmap island [concat $pmos_islands $nmos_islands] {
        if {[dict get $island role] eq ""} continue
        lassign [dict get $island gate] gx1 gy1 gx2 gy2
        list [dict get $island group] [expr {$gx2 - $gx1}] [expr {$gy2 - $gy1}]
    }]
} -result {{latch_n 550 8000} {latch_p 550 8000} {pair 550 16000} {pre_load 12000 6000} {pre_pair 1000 16000} {pre_tail 1000 8000}}

test comparator-centroids {centroids of A and B coincide in every pair row} -body {
    set result {}
    foreach {type group} {pmos pre_pair pmos pair pmos latch_p nmos latch_n} {
        set row [support::row [set ${type}_islands] $group]
        lappend result [expr {[support::centroid $row A] eq [support::centroid $row B]}]
    }
    foreach island $nmos_islands {
        if {[dict get $island group] eq "pre_load"} {
            dict lappend loads [lindex [dict get $island box] 1] $island
        }
    }
    dict for {bottom row} $loads {
        lappend result [expr {[support::centroid $row A] eq [support::centroid $row B]}]
    }
    set result
} -result {1 1 1 1 1 1}

test comparator-well {well edge at least 3.0 um from every matched PMOS gate} -body {
    set wells [magfile::layer_rects $layout nwell]
    set distances {}
    foreach island $pmos_islands {
        if {[dict get $island role] eq ""} continue
        lassign [dict get $island gate] gx1 gy1 gx2 gy2
        foreach well $wells {
            if {[magfile::inside [list $gx1 $gy1] $well]} {
                lassign $well wx1 wy1 wx2 wy2
                lappend distances [expr {min($gx1 - $wx1, $gy1 - $wy1, $wx2 - $gx2, $wy2 - $gy2)}]
            }
        }
    }
    list [llength $distances] [expr {[tcl::mathfunc::min {*}$distances] >= 3000}]
} -result {52 1}

test comparator-group-span {X, P, Q and Y tracks and both shields share one span} -body {
    set tracks [comparator_tracks $layout]
    llength [lsort -unique [lmap track [lrange $tracks end-8 end-3] {list [lindex $track 1] [lindex $track 3]}]]
} -result 1

test comparator-shields {shields at equal gaps on both sides of the group} -body {
    set tracks [comparator_tracks $layout]
    set gaps {}
    foreach left [lrange $tracks end-8 end-4] right [lrange $tracks end-7 end-3] {
        lappend gaps [expr {[lindex $right 0] - [lindex $left 2]}]
    }
    list $gaps [expr {$gaps eq [lreverse $gaps]}]
} -result {{900 300 300 300 900} 1}

test comparator-output-shields {PREN and PREP between two VSS shields of one span} -body {
    set tracks [comparator_tracks $layout]
    set index [lsearch -exact [lmap track $tracks {comparator_names $layout $track}] PREN]
    set group [lrange $tracks [expr {$index - 1}] [expr {$index + 2}]]
    list [lmap track $group {comparator_names $layout $track}] \
        [llength [lsort -unique [lmap track $group {list [lindex $track 1] [lindex $track 3]}]]]
} -result {{{} PREN PREP {}} 1}

test comparator-right-end {DOUT on the last track and CLK on the one before} -body {
    lmap track [lrange [comparator_tracks $layout] end-1 end] {comparator_names $layout $track}
} -result {CLK DOUT}

test comparator-caps {two equal MIM plates mirrored about the preamplifier pair} -body {
    set plates [lsort -integer -index 0 [magfile::clusters [magfile::layer_rects $layout {mimcap mimcapcontact}]]]
    set row [support::row $pmos_islands pre_pair]
    set left [lindex [dict get [lindex $row 0] box] 0]
    set right [lindex [dict get [lindex $row end] box] 2]
    lassign [lindex $plates 0] ax1 ay1 ax2 ay2
    lassign [lindex $plates 1] bx1 by1 bx2 by2
    list [llength $plates] [expr {$ax2 - $ax1}] [expr {$ay2 - $ay1}] \
        [expr {$bx2 - $bx1 == $ax2 - $ax1 && $by1 == $ay1 && $by2 == $ay2}] \
        [expr {$ax1 + $bx2 == $left + $right}]
} -result {2 8200 8200 1 1}

test comparator-one-cell {no scratch cell left behind} -body {
    list [lsort [glob -tails -directory [file join $folder build mag] *.mag]] \
        [expr {[file size [file join $folder build gds sense_comparator.gds]] > 1000}]
} -result {sense_comparator.mag 1}

# ============================================================================
# Reader
# ============================================================================

test reader-missing {missing layout fails} -body {
    magfile::read [file join [tcltest::temporaryDirectory] absent.mag]
} -returnCodes error -match glob -result "*cannot read*"

test reader-garbled {garbled rect fails} -setup {
    set path [makeFile "magic\ntech ihp-sg13g2\n<< pdiff >>\nrect 0 0 x 4\n<< end >>\n" garbled.mag]
} -body {
    magfile::read $path
} -returnCodes error -match glob -result "*garbled rect*"

test reader-empty {layout without geometry fails} -setup {
    set path [makeFile "magic\ntech ihp-sg13g2\n<< end >>\n" empty.mag]
} -body {
    magfile::read $path
} -returnCodes error -match glob -result "*no geometry*"

test reader-scale {magscale halves the unit} -setup {
    set path [makeFile "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< pdiff >>\nrect 0 0 3 8\n<< end >>\n" half.mag]
} -body {
    dict get [magfile::read $path] rects pdiff
} -result {{0 0 15 40}}

cleanupTests
