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

# ============================================================================
# Read-out mirror
# ============================================================================

set folder [support::generate [file join $support::root cells readout_mirror.tcl]]
set layout [magfile::read [file join $folder build mag readout_mirror.mag]]
set islands [support::islands $layout pmos]
set mirror_row [support::row $islands readout]
set cascode_row [support::row $islands readout_cascode]

test readout-islands {8:2 mirror row, two dummies at each end} -body {
    support::roles $mirror_row
} -result DDAABAAAABAADD

test readout-cascode-islands {16:4 cascode row, two dummies at each end} -body {
    support::roles $cascode_row
} -result DDAABAAAABAAAABAAAABAADD

test readout-all-islands {no island outside the two rows} -body {
    expr {[llength $islands] - [llength $mirror_row] - [llength $cascode_row]}
} -result 0

test readout-pitch {one pitch in each row} -body {
    list [support::pitches $mirror_row] [support::pitches $cascode_row]
} -result {5220 1820}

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
} -result {OUT RBL VDD}

test readout-gds {GDS written} -body {
    expr {[file size [file join $folder build gds readout_mirror.gds]] > 1000}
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
