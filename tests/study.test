# ----------------------------------------------------------------------------
# study.test    Decision-study decks and their crossing measurement
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

namespace eval studytest {
    variable tests [file dirname [file normalize [info script]]]
    variable folder [file join [file dirname $tests] bench study]
    variable generator [file join $folder decision_study.tcl]
}

source $studytest::generator

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# ============================================================================
# Helpers
# ============================================================================

proc studytest::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the study's measurement on ideal sources: VM and VR are given as
# source specifications, EQ rises at 5 ns and the window is 80 ns.
proc studytest::measure {name vm vr sign level} {
    set folder [file join [tcltest::temporaryDirectory] study $name]
    file delete -force $folder
    file mkdir $folder

    set lines [list "decision measurement on ideal sources, $name"]
    lappend lines "VVM VM 0 $vm" "VVR VR 0 $vr"
    lappend lines "VRBL RBL 0 0.6" "VRBLR RBLR 0 0.61" "VVB VB 0 0.237"
    lappend lines ".csparam eq_mid = 5.05n" ".csparam tstop = 85.05n"
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    puts -nonewline $channel [study::measure_lines $sign $level]
    close $channel

    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b run.sp >& run.log}]
    } finally {
        cd $here
    }

    set log [read_file [file join $folder run.log]]
    set figures [dict create failed $failed]
    foreach {line key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $log] {
        dict set figures $key $value
    }
    return $figures
}

proc studytest::near {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 0.05}
}

# margin of 0.1 mV per ns from the rise of EQ, ending at the given level
proc studytest::ramp {final} {
    set end [expr {5.05 + $final / 0.1}]
    return "PWL(0 0 5.05n 0 ${end}n ${final}m 85.05n ${final}m)"
}

# ============================================================================
# Committed decks
# ============================================================================

test decks-current {committed decks equal the generator's output} -body {
    set out [file join [tcltest::temporaryDirectory] study generated]
    file delete -force $out
    file mkdir $out
    exec tclsh $studytest::generator $out
    set differ {}
    foreach path [lsort [glob -directory $out *]] {
        set name [file tail $path]
        set committed [file join $studytest::folder $name]
        if {![file exists $committed]
            || [studytest::read_file $path] ne [studytest::read_file $committed]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test decks-levels {strobe level is 1.5 mV plus three sigma} -body {
    list [study::strobe_level 0 0] [study::strobe_level 16 16]
} -result {2.766 5.160}

test decks-level-unknown {a final state without a sigma stops the writer} -body {
    study::strobe_level 3 2
} -returnCodes error -match glob -result {*key "3_2" not known*}

# ============================================================================
# Crossing measurement
# ============================================================================

test cross-rising {1.5 mV and strobe times of a ramp} -constraints ngspice -body {
    set figures [studytest::measure rising [studytest::ramp 6] 0 1 3.0]
    list [studytest::near 15 [dict get $figures t_sign_ns]] \
        [studytest::near 30 [dict get $figures t_strobe_ns]]
} -result {1 1}

test cross-negative {reference side ahead, same times} -constraints ngspice -body {
    set figures [studytest::measure negative 0 [studytest::ramp 6] -1 3.0]
    list [studytest::near 15 [dict get $figures t_sign_ns]] \
        [studytest::near 30 [dict get $figures t_strobe_ns]]
} -result {1 1}

test cross-last-late {overshoot and return, the later crossing counts} -constraints ngspice -body {
    set vm "PWL(0 0 5.05n 0 15.05n 4m 25.05n 1m 45.05n 5m 85.05n 5m)"
    set figures [studytest::measure late $vm 0 1 3.0]
    list [studytest::near 22.5 [dict get $figures t_sign_ns]] \
        [studytest::near 30 [dict get $figures t_strobe_ns]]
} -result {1 1}

test cross-last-early {overshoot that stays above both levels, the first crossing counts} -constraints ngspice -body {
    set vm "PWL(0 0 5.05n 0 15.05n 4m 25.05n 3.5m 35.05n 3.5m 85.05n 3.5m)"
    set figures [studytest::measure early $vm 0 1 3.0]
    list [studytest::near 3.75 [dict get $figures t_sign_ns]] \
        [studytest::near 7.5 [dict get $figures t_strobe_ns]]
} -result {1 1}

test cross-past-level {margin 0.01 mV short of the level prints no strobe time} -constraints ngspice -body {
    set figures [studytest::measure short [studytest::ramp 2.99] 0 1 3.0]
    list [dict get $figures strobe_reached] [dict exists $figures t_strobe_ns] \
        [studytest::near 15 [dict get $figures t_sign_ns]]
} -result {0 0 1}

test cross-at-level {margin 0.01 mV past the level is timed} -constraints ngspice -body {
    set figures [studytest::measure past [studytest::ramp 3.01] 0 1 3.0]
    list [dict get $figures strobe_reached] [studytest::near 30 [dict get $figures t_strobe_ns]]
} -result {1 1}

test cross-wrong-sign {margin of the wrong sign prints no time} -constraints ngspice -body {
    set figures [studytest::measure wrong 0 [studytest::ramp 6] 1 3.0]
    list [dict get $figures sign_reached] [dict exists $figures t_sign_ns] \
        [dict exists $figures t_strobe_ns]
} -result {0 0 0}

test cross-missing-node {a deck without VR prints no figure and an error} -constraints ngspice -body {
    set folder [file join [tcltest::temporaryDirectory] study missing]
    set figures [studytest::measure missing [studytest::ramp 6] 0 1 3.0]
    # the same measurement once more with VR taken out of the deck
    set deck [file join $folder run.sp]
    set text [studytest::read_file $deck]
    regsub -line {^VVR .*$} $text {} text
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp >& run.log}
    cd $here
    set log [studytest::read_file [file join $folder run.log]]
    list [regexp -line {^t_sign_ns = \S} $log] [regexp -line {^margin_end_mv = \S} $log] \
        [regexp -line {^Error: } $log]
} -result {0 0 1}

cleanupTests
