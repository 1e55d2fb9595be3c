# ----------------------------------------------------------------------------
# bench.test    Bench measurements on ideal stand-in cells
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

namespace eval bench {
    variable tests [file dirname [file normalize [info script]]]
    variable deck [file join [file dirname $tests] bench readout_gain.sp]
    variable standin [file join $tests cases readout_standin.spice]
    variable load [file join $tests cases load_pair_standin.spice]
    variable devices [lmap name {nmos_standin rppd_standin cascode_standin} {
        file join $tests cases $name.spice
    }]
}

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# Runs the gain bench in its own folder on the stand-in mirror and load
# pair, on no mirror at all when errors is empty, and on no load pair when
# loads is none, and returns the exit status and the figures.
proc bench::run {name {errors {}} {mirror ""} {loads ""}} {
    variable deck
    variable standin
    variable load
    variable devices
    set source [expr {$mirror eq "" ? $standin : $mirror}]
    set extra $devices
    if {$loads eq ""} {
        lappend extra $load
    } elseif {$loads ne "none"} {
        lappend extra $loads
    }
    set folder [file join [tcltest::temporaryDirectory] bench $name]
    file delete -force $folder
    file mkdir $folder

    # The bench's first line is its title, so it is dropped and the wrapper
    # supplies its own.
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set body [string range $text [expr {[string first \n $text] + 1}] end]

    set lines [list "readout_gain on a stand-in mirror, $name" ".param vdd=1.2"]
    if {[llength $errors] > 0} {
        lassign $errors mid full
        lappend lines ".param err_mid_pct=$mid err_full_pct=$full" ".include \"$source\""
    }
    foreach file $extra {
        lappend lines ".include \"$file\""
    }
    set channel [open [file join $folder wrapper.sp] w]
    puts $channel [join $lines \n]
    puts -nonewline $channel $body
    close $channel

    # run in the case folder, away from any .spiceinit
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b wrapper.sp >& run.log}]
    } finally {
        cd $here
    }

    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    set figures [dict create]
    foreach {line key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $log] {
        dict set figures $key $value
    }
    return [list $failed $figures]
}

proc bench::figure {name errors key} {
    lassign [run $name $errors] failed figures
    if {$failed} {
        error "ngspice failed on case $name"
    }
    return [dict get $figures $key]
}

proc bench::within {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-3}
}
customMatch tolerance bench::within

# ============================================================================
# Worst of the two cases
# ============================================================================

test gain-worst-mid {mid-scale error larger} -constraints ngspice -body {
    bench::figure worst-mid {0.6 -0.3} gain_err_pct
} -match tolerance -result 0.6

test gain-worst-full {full-scale error larger} -constraints ngspice -body {
    bench::figure worst-full {-0.2 0.9} gain_err_pct
} -match tolerance -result 0.9

test gain-worst-negative {negative error larger, reported as its magnitude} -constraints ngspice -body {
    bench::figure worst-negative {-1.1 0.5} gain_err_pct
} -match tolerance -result 1.1

# ============================================================================
# Missing mirror
# ============================================================================

test gain-no-mirror {no readout_mirror, run fails and prints no figure} -constraints ngspice -body {
    lassign [bench::run no-mirror] failed figures
    list $failed [dict exists $figures gain_err_pct]
} -result {1 0}

test gain-garbled-mirror {garbled mirror, run fails and prints no figure} -constraints ngspice -setup {
    set garbled [makeFile ".subckt readout_mirror RBL OUT VB VDD\nBout VDD OUT I = ((\n.ends readout_mirror\n" garbled_mirror.spice]
} -body {
    lassign [bench::run garbled-mirror {0.1 0.1} $garbled] failed figures
    list $failed [dict exists $figures gain_err_pct]
} -result {1 0}

test gain-unit {unit current read from the port count} -constraints ngspice -body {
    bench::figure gain-unit {0.0 0.0} unit_ua
} -match tolerance -result 5.0

# ============================================================================
# Load pair
# ============================================================================

test gain-load-sides {mid scale on the VM load, full scale on the VR load} -constraints ngspice -body {
    lassign [bench::run load-sides {0.0 0.0}] failed figures
    list $failed [format %.3f [dict get $figures vm_mid_v]] [format %.3f [dict get $figures vm_full_v]]
} -result {0 0.192 0.320}

test gain-no-load {no load_pair, run fails and prints no figure} -constraints ngspice -body {
    lassign [bench::run no-load {0.1 0.1} "" none] failed figures
    list $failed [dict exists $figures gain_err_pct]
} -result {1 0}

test gain-garbled-load {garbled load pair, run fails and prints no figure} -constraints ngspice -setup {
    set garbled [makeFile ".subckt load_pair VM VR VSS\nRcompute VM VSS 6.4k\nBreference VR VSS I = ((\n.ends load_pair\n" garbled_load.spice]
} -body {
    lassign [bench::run garbled-load {0.1 0.1} "" $garbled] failed figures
    list $failed [dict exists $figures gain_err_pct]
} -result {1 0}

# ============================================================================
# Comparator offset and delay benches
# ============================================================================

namespace eval comparator {
    variable cases [file join $bench::tests cases]
    variable offset_deck [file join [file dirname $bench::tests] bench comparator.sp]
    variable delay_deck [file join [file dirname $bench::tests] bench comparator_delay.sp]
}

# Runs a comparator bench on stand-ins for the mirror, the load pair, the
# kit devices and the comparator, with the stand-in's parameters, and
# returns the exit status and the figures. An empty standin leaves the
# comparator out.
proc comparator::run {name deck standin params} {
    variable cases
    set folder [file join [tcltest::temporaryDirectory] bench $name]
    file delete -force $folder
    file mkdir $folder

    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set body [string range $text [expr {[string first \n $text] + 1}] end]

    # the wrapper runs elsewhere, so includes take the deck's folder
    set deck_folder [file dirname $deck]
    set body [regsub -all -line {^\.include\s+(\S+)\s*$} $body \
        ".include \"[file join $deck_folder {\1}]\""]

    set lines [list "comparator bench on stand-ins, $name" \
        ".param vdd=1.2 err_mid_pct=0 err_full_pct=0 $params"]
    foreach file {readout_standin nmos_standin rppd_standin cascode_standin load_pair_standin} {
        lappend lines ".include \"[file join $cases $file.spice]\""
    }
    if {$standin ne ""} {
        lappend lines ".include \"$standin\""
    }
    set channel [open [file join $folder wrapper.sp] w]
    puts $channel [join $lines \n]
    puts -nonewline $channel $body
    close $channel

    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b wrapper.sp >& run.log}]
    } finally {
        cd $here
    }
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    set figures [dict create]
    foreach {line key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $log] {
        dict set figures $key $value
    }
    return [list $failed $figures]
}

proc comparator::figure {name deck standin params key} {
    lassign [run $name $deck $standin $params] failed figures
    if {$failed} {
        error "ngspice failed on case $name"
    }
    if {![dict exists $figures $key]} {
        error "case $name printed no $key"
    }
    return [dict get $figures $key]
}

# The stand-in's read-out puts (0,0) near 0.07 V and (16,16) near 0.33 V,
# so a split at 0.2 V gives each common mode its own offset and gain.
proc comparator::standin {low high {gain_low 7} {gain_high 7} {delay 1}} {
    return "cm_split=0.2 rise_ns=$delay fall_ns=$delay offset_low_mv=$low\
        offset_high_mv=$high gain_low=$gain_low gain_high=$gain_high"
}

proc comparator::offsets {name params} {
    variable offset_deck
    variable cases
    run $name $offset_deck [file join $cases comparator_standin.spice] $params
}

proc comparator::offset {name params {key offset_mv}} {
    variable offset_deck
    variable cases
    figure $name $offset_deck [file join $cases comparator_standin.spice] $params $key
}

# Six trials over 5 mV leave a final interval of 78 uV, so the offset, its
# middle, lies within half of it of the stand-in's.
proc comparator::near {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 0.04}
}
customMatch bisection comparator::near

proc comparator::near_all {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach one $expected other $actual {
        if {![near $one $other]} {
            return 0
        }
    }
    return 1
}
customMatch bisections comparator::near_all

test offset-positive {offset of the stand-in, INP side high} -constraints ngspice -body {
    comparator::offset offset-positive [comparator::standin 0.8 0.8]
} -match bisection -result 0.8

test offset-negative {offset of the stand-in, INN side high} -constraints ngspice -body {
    comparator::offset offset-negative [comparator::standin -0.8 -0.8]
} -match bisection -result -0.8

test offset-past-limit {1.6 mV reads past the 1.5 mV limit} -constraints ngspice -body {
    expr {[comparator::offset offset-past-limit [comparator::standin 1.6 1.6]] > 1.5}
} -result 1

test offset-past-limit-negative {-1.6 mV reads past the -1.5 mV limit} -constraints ngspice -body {
    expr {[comparator::offset offset-past-limit-negative [comparator::standin -1.6 -1.6]] < -1.5}
} -result 1

test offset-gain-low-at-00 {(0,0) gains less, offset_mv is its offset} -constraints ngspice -body {
    lassign [comparator::offsets offset-gain-low-at-00 [comparator::standin 0.3 -0.6 5 8]] failed figures
    lmap key {offset_mv offset_other_mv offset_00_mv offset_1616_mv gain_00 gain_1616} {
        dict get $figures $key
    }
} -match bisections -result {0.3 -0.6 0.3 -0.6 5 8}

test offset-gain-low-at-1616 {(16,16) gains less, offset_mv is its offset} -constraints ngspice -body {
    lassign [comparator::offsets offset-gain-low-at-1616 [comparator::standin 0.3 -0.6 8 5]] failed figures
    lmap key {offset_mv offset_other_mv offset_00_mv offset_1616_mv gain_00 gain_1616} {
        dict get $figures $key
    }
} -match bisections -result {-0.6 0.3 0.3 -0.6 8 5}

test offset-common-modes {each common mode at its read-out level} -constraints ngspice -body {
    lassign [comparator::offsets offset-common-modes [comparator::standin 0.3 0.3]] failed figures
    list [format %.3f [dict get $figures vcm_00_v]] [format %.3f [dict get $figures vcm_1616_v]]
} -result {0.068 0.326}

test offset-outside-search {offset beyond the search prints no figure} -constraints ngspice -body {
    lassign [comparator::offsets offset-outside-search [comparator::standin 7 7]] failed figures
    list [dict exists $figures offset_mv] [dict exists $figures offset_00_mv]
} -result {0 0}

test offset-outside-search-negative {negative offset beyond the search prints no figure} -constraints ngspice -body {
    lassign [comparator::offsets offset-outside-search-negative [comparator::standin -7 -7]] failed figures
    list [dict exists $figures offset_mv] [dict exists $figures offset_1616_mv]
} -result {0 0}

test offset-outside-search-one {one common mode beyond the search prints no offset_mv} -constraints ngspice -body {
    lassign [comparator::offsets offset-outside-search-one [comparator::standin 0.3 7 5 8]] failed figures
    list [dict exists $figures offset_mv] [dict exists $figures offset_other_mv] \
        [dict exists $figures offset_00_mv] [dict exists $figures offset_1616_mv]
} -result {0 0 1 0}

test offset-undecided {DOUT halfway at the end of evaluation prints no figure} -constraints ngspice -body {
    lassign [comparator::offsets offset-undecided [comparator::standin 0.3 0.3 7 7 40]] failed figures
    list [dict exists $figures offset_mv] [expr {[dict get $figures undecided] > 0}]
} -result {0 1}

test hold-kept {a latch that holds loses no decision} -constraints ngspice -body {
    lassign [comparator::offsets hold-kept [comparator::standin 0.8 -0.8]] failed figures
    list [dict get $figures hold_failures] [dict get $figures pushes_missed] \
        [expr {[dict get $figures hold_margin_v] > 0.5}]
} -result {0 0 1}

test hold-lost {DOUT high in every reset, as behind a NAND latch} -constraints ngspice -body {
    set count [comparator::figure hold-lost $comparator::offset_deck \
        [file join $comparator::cases comparator_nohold.spice] offset_mv=0.8 hold_failures]
    expr {$count > 0}
} -result 1

test offset-no-comparator {no sense_comparator, run fails and prints no figure} -constraints ngspice -body {
    lassign [comparator::run offset-no-comparator $comparator::offset_deck "" ""] failed figures
    list $failed [dict exists $figures offset_mv]
} -result {1 0}

test offset-garbled-comparator {garbled comparator, run fails and prints no figure} -constraints ngspice -setup {
    set garbled [makeFile ".subckt sense_comparator INP INN CLK PED DOUT VDD VSS\nBout DOUT VSS V = ((\n.ends sense_comparator\n" garbled_comparator.spice]
} -body {
    lassign [comparator::run offset-garbled-comparator $comparator::offset_deck $garbled ""] failed figures
    list $failed [dict exists $figures offset_mv]
} -result {1 0}

proc comparator::delay {name rise fall {key clk_dout_ns}} {
    variable delay_deck
    variable cases
    figure $name $delay_deck [file join $cases comparator_standin.spice] \
        "cm_split=0.2 offset_low_mv=0 offset_high_mv=0 gain_low=7 gain_high=7 rise_ns=$rise fall_ns=$fall" $key
}

proc comparator::near_delay {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 0.1}
}
customMatch delay comparator::near_delay

test delay-fall-slower {falling edge slower, worst is the fall} -constraints ngspice -body {
    comparator::delay delay-fall-slower 2 3
} -match delay -result 3.0

test delay-rise-slower {rising edge slower, worst is the rise} -constraints ngspice -body {
    comparator::delay delay-rise-slower 3 2
} -match delay -result 3.0

test delay-rise-edge {rising edge read on the strobe after a 0} -constraints ngspice -body {
    comparator::delay delay-rise-edge 2 3 clk_dout_rise_1616_ns
} -match delay -result 2.0

test delay-fall-edge {falling edge read on the strobe after a 1} -constraints ngspice -body {
    comparator::delay delay-fall-edge 2 3 clk_dout_fall_00_ns
} -match delay -result 3.0

test delay-no-comparator {no sense_comparator, run fails and prints no figure} -constraints ngspice -body {
    lassign [comparator::run delay-no-comparator $comparator::delay_deck "" ""] failed figures
    list $failed [dict exists $figures clk_dout_ns]
} -result {1 0}

cleanupTests
