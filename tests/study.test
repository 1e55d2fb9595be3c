# ----------------------------------------------------------------------------
# study.test    Decision-study decks and their crossing measurement
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

namespace eval studytest {
    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable folder [file join $root bench study]
    variable generator [file join $folder decision_study.tcl]
    variable statistics [file join $folder decision_stats.tcl]
}

source $studytest::generator
source $studytest::statistics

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

# Runs the study's measurement on ideal sources: VM, VR and VB are given as
# source specifications, EQ rises at 5 ns and the window is 80 ns.
proc studytest::measure {name vm vr sign level {vb 0.237}} {
    set folder [file join [tcltest::temporaryDirectory] study $name]
    file delete -force $folder
    file mkdir $folder

    set lines [list "decision measurement on ideal sources, $name"]
    lappend lines "VVM VM 0 $vm" "VVR VR 0 $vr"
    lappend lines "VRBL RBL 0 0.6" "VRBLR RBLR 0 0.61" "VVB VB 0 $vb"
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

# Stand-ins of the kit's devices, the bias and the read-out mirror. A read
# port is two 60 kohm channels in series while its gate is high, an rppd
# segment is its squares at the sheet resistance, and the mirror's diode
# side is a transconductance of 300 uS from 0.4 V below VDD, with half its
# current at the output. Cells named in omit are left out.
proc studytest::standins {folder omit} {
    set text ".subckt sg13_lv_nmos d g s b w=1u l=1u ng=1\n"
    append text "Bchannel d s I = (v(g) > 0.6) * v(d, s) / 60k\n"
    append text ".ends sg13_lv_nmos\n\n"
    append text ".subckt sg13_lv_pmos d g s b w=1u l=1u ng=1\n"
    append text "Rchannel d s 1e12\n"
    append text ".ends sg13_lv_pmos\n\n"
    append text ".subckt rppd 1 2 bn w=1u l=1u\n"
    append text "Rbody 1 2 {rsh_rppd * l / w}\n"
    append text ".ends rppd\n"
    append text ".param rsh_rppd = 260\n\n"
    append text ".subckt cascode_bias VDD VB VSS\n"
    append text "Vbias VB VSS 0.3\n"
    append text ".ends cascode_bias\n"
    if {"readout_mirror" ni $omit} {
        append text "\n.subckt readout_mirror RBL OUT VB VDD\n"
        append text "Bdiode VDD RBL I = 300u * (v(VDD) - v(RBL) - 0.4)\n"
        append text "Bout   VDD OUT I = 150u * (v(VDD) - v(RBL) - 0.4)\n"
        append text ".ends readout_mirror\n"
    }
    set path [file join $folder standins.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs a committed deck of the study on the stand-in column in its own
# folder, with the drawn load pair unless omit names it, and returns the
# exit status and the figures. Lines are added after the deck's body.
proc studytest::column_run {name deck {omit {}} {lines {}}} {
    variable root
    variable folder
    set work [file join [tcltest::temporaryDirectory] study $name]
    file delete -force $work
    file mkdir $work

    set text [read_file [file join $folder $deck]]
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    set body [string map [list ".include decision_column.inc" \
        ".include [file join $folder decision_column.inc]"] $body]
    regsub {\n\.end\s*$} $body "\n" body

    set wrapper [list "$deck on the stand-in column, $name" ".param vdd=1.2"]
    lappend wrapper ".include \"[standins $work $omit]\""
    if {"load_pair" ni $omit} {
        lappend wrapper ".include \"[file join $root netlist load_pair.spice]\""
    }
    set channel [open [file join $work run.sp] w]
    puts $channel [join $wrapper \n]
    puts $channel $body
    puts $channel [join $lines \n]
    puts $channel ".end"
    close $channel

    set here [pwd]
    cd $work
    try {
        set failed [catch {exec ngspice -b run.sp >& run.log}]
    } finally {
        cd $here
    }
    set log [read_file [file join $work run.log]]
    set failed [expr {$failed || [regexp -line {^Error|not a valid .* line, ignored} $log]}]
    set figures [dict create]
    foreach {line key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $log] {
        dict set figures $key $value
    }
    return [list $failed $figures]
}

# Margin at (16,16) of the stand-in column worked by hand, in mV, and the
# hand formula's figure from the same parts: the compute bitline holds 20
# ports of 120 kohm, the reference one the half cell of 240 kohm more.
proc studytest::standin_margin {} {
    set gm 300e-6
    set drive 0.8
    set port [expr {1 / 120e3}]
    set load [expr {260 * 2 * 52 / 4.2}]
    set compute [expr {20 * $port}]
    set reference [expr {$compute + $port / 2}]
    set vc [expr {$gm * $drive / ($gm + $compute)}]
    set vr [expr {$gm * $drive / ($gm + $reference)}]
    set exact [expr {1000 * $load * ($reference * $vr - $compute * $vc) / 2}]
    set share [expr {$gm / ($gm + $reference)}]
    set hand [expr {1000 * $load * ($port * $vr / 2) * $share / 2}]
    return [list $exact $hand]
}

proc studytest::relative {expected actual tolerance} {
    expr {[string is double -strict $actual]
        && abs($actual - $expected) <= $tolerance * abs($expected)}
}

# Writes sample folders of decision_dc for the statistics script: each
# entry is a folder name and its margins, state and value in pairs.
proc studytest::runs {name entries} {
    set base [file join [tcltest::temporaryDirectory] study stats $name]
    file delete -force $base
    file mkdir $base
    foreach {run margins} $entries {
        file mkdir [file join $base $run]
        set channel [open [file join $base $run run.log] w]
        foreach {state value} $margins {
            puts $channel "margin_${state}_mv = $value"
            puts $channel "vr_${state}_v = 0.2"
        }
        close $channel
    }
    return $base
}

# three samples about a mean, one sigma apart, at two states
proc studytest::spread {corner first second} {
    set entries {}
    foreach offset {-1 0 1} index {1 2 3} {
        lappend entries ${corner}_sample_$index [list \
            8_8   [expr {$first + $offset}] \
            16_16 [expr {$second + $offset}]]
    }
    return $entries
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
} -result {2.769 3.684}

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

test cross-vb-dip {VB falls below its start, the dip is its least value} -constraints ngspice -body {
    set vb "PWL(0 0.225 5n 0.225 25n 0.124 65n 0.225 90n 0.225)"
    set figures [studytest::measure dip [studytest::ramp 6] 0 1 3.0 $vb]
    list [studytest::near 225 [dict get $figures vb_start_mv]] \
        [studytest::near 124 [dict get $figures vb_min_mv]]
} -result {1 1}

test cross-vb-rise {VB rises from its start, the start is its least value} -constraints ngspice -body {
    set vb "PWL(0 0.225 5n 0.225 25n 0.300 90n 0.300)"
    set figures [studytest::measure rise [studytest::ramp 6] 0 1 3.0 $vb]
    list [studytest::near 225 [dict get $figures vb_min_mv]] \
        [studytest::near 300 [dict get $figures vb_end_mv]]
} -result {1 1}

# ============================================================================
# DC margin on the stand-in column
# ============================================================================

test dc-signs {compute side ahead at (1,0), reference side at (1,1), both positive} -constraints ngspice -body {
    lassign [studytest::column_run dc-signs decision_dc.sp] failed figures
    set ahead [expr {1000 * ([dict get $figures vm_1_0_v] - [dict get $figures vr_1_0_v])}]
    set behind [expr {1000 * ([dict get $figures vr_1_1_v] - [dict get $figures vm_1_1_v])}]
    list $failed [studytest::relative $ahead [dict get $figures margin_1_0_mv] 1e-3] \
        [studytest::relative $behind [dict get $figures margin_1_1_mv] 1e-3] \
        [expr {$ahead > 0 && $behind > 0}]
} -result {0 1 1 1}

test dc-full-scale {margin at (16,16) against the stand-in worked by hand} -constraints ngspice -body {
    lassign [studytest::column_run dc-full decision_dc.sp] failed figures
    list $failed [studytest::relative [lindex [studytest::standin_margin] 0] \
        [dict get $figures margin_16_16_mv] 2e-3]
} -result {0 1}

test dc-sheet {a later sheet resistance reaches the loads, as --at rsh_rppd does} -constraints ngspice -body {
    lassign [studytest::column_run dc-typical decision_dc.sp] - typical
    lassign [studytest::column_run dc-wcs decision_dc.sp {} [list ".param rsh_rppd=286"]] failed wcs
    list $failed [dict get $wcs rsh_rppd_ohm] [studytest::relative \
        [expr {[dict get $typical vr_16_16_v] * 286 / 260.0}] [dict get $wcs vr_16_16_v] 1e-3]
} -result {0 286 1}

test dc-no-load {no load_pair, run fails and prints no margin} -constraints ngspice -body {
    lassign [studytest::column_run dc-no-load decision_dc.sp load_pair] failed figures
    list $failed [dict exists $figures margin_16_16_mv]
} -result {1 0}

# ============================================================================
# Hand check on the stand-in column
# ============================================================================

test hand-parts {port, cells, diode and load of the stand-in} -constraints ngspice -body {
    lassign [studytest::column_run hand-parts decision_hand.sp] failed figures
    list $failed [format %.3f [dict get $figures gport_us]] \
        [format %.3f [dict get $figures gcells_us]] [format %.1f [dict get $figures gmd_us]] \
        [format %.4f [dict get $figures rl_kohm]]
} -result {0 8.333 170.833 300.0 6.4381}

test hand-formula {hand figure and simulated margin against the stand-in worked by hand} -constraints ngspice -body {
    lassign [studytest::column_run hand-formula decision_hand.sp] failed figures
    lassign [studytest::standin_margin] exact hand
    list $failed [studytest::relative $hand [dict get $figures hand_mv] 2e-3] \
        [studytest::relative $exact [dict get $figures margin_mv] 2e-3]
} -result {0 1 1}

test hand-no-mirror {no readout_mirror, run fails and prints no hand figure} -constraints ngspice -body {
    lassign [studytest::column_run hand-no-mirror decision_hand.sp readout_mirror] failed figures
    list $failed [dict exists $figures hand_mv]
} -result {1 0}

# ============================================================================
# Margin statistics
# ============================================================================

test stats-figures {mean, sigma and mean less three sigma of three samples} -body {
    set base [studytest::runs figures [studytest::spread ss_hot 5.0 4.5]]
    set rows [decision_stats::corner_rows ss_hot [dict get [decision_stats::collect $base] ss_hot]]
    lmap row $rows {lmap value $row {decision_stats::number $value}}
} -result {{8_8 {not run} 5.000 1.000 2.000} {16_16 {not run} 4.500 1.000 1.500}}

test stats-nominal {nominal run beside the samples} -body {
    set base [studytest::runs nominal [concat [studytest::spread tt 5.0 4.5] {tt {8_8 5.1 16_16 4.4}}]]
    set rows [decision_stats::corner_rows tt [dict get [decision_stats::collect $base] tt]]
    lmap row $rows {lindex $row 1}
} -result {5.1 4.4}

test stats-worst-second {second state least, it is the worst} -body {
    set base [studytest::runs second [studytest::spread ss_hot 5.0 4.6]]
    lindex [decision_stats::worst [decision_stats::corner_rows ss_hot \
        [dict get [decision_stats::collect $base] ss_hot]]] 0
} -result 16_16

test stats-worst-first {first state least, it is the worst} -body {
    set base [studytest::runs first [studytest::spread ss_hot 4.6 5.0]]
    lindex [decision_stats::worst [decision_stats::corner_rows ss_hot \
        [dict get [decision_stats::collect $base] ss_hot]]] 0
} -result 8_8

test stats-target-short {bound 0.001 mV under 1.5 mV misses the target} -body {
    set base [studytest::runs short [studytest::spread ss_hot 6.0 4.499]]
    lindex [split [decision_stats::report [list $base]] \n] end
} -result {ss_hot worst = 16_16 bound_mv = 1.499 target_met = 0}

test stats-target-past {bound 0.001 mV over 1.5 mV meets the target} -body {
    set base [studytest::runs past [studytest::spread ss_hot 6.0 4.501]]
    lindex [split [decision_stats::report [list $base]] \n] end
} -result {ss_hot worst = 16_16 bound_mv = 1.501 target_met = 1}

test stats-corners {each corner judged on its own samples} -body {
    set base [studytest::runs corners [concat [studytest::spread tt 9.0 8.0] \
        [studytest::spread ss_hot 4.4 5.0]]]
    lrange [split [decision_stats::report [list $base]] \n] end-1 end
} -result {{ss_hot worst = 8_8 bound_mv = 1.400 target_met = 0} {tt worst = 16_16 bound_mv = 5.000 target_met = 1}}

test stats-no-folder {a missing folder stops the script} -body {
    decision_stats::report [list [file join [tcltest::temporaryDirectory] study stats absent]]
} -returnCodes error -match glob -result {no folder *}

test stats-no-log {a run without its log stops the script} -body {
    set base [studytest::runs no-log [studytest::spread ss_hot 5.0 4.5]]
    file delete [file join $base ss_hot_sample_2 run.log]
    decision_stats::report [list $base]
} -returnCodes error -match glob -result {no run log *}

test stats-garbled {a margin that is not a number stops the script} -body {
    set base [studytest::runs garbled [concat [studytest::spread ss_hot 5.0 4.5] \
        {ss_hot_sample_4 {8_8 5.0 16_16 nan}}]]
    decision_stats::report [list $base]
} -returnCodes error -match glob -result {*margin_16_16_mv is not a number: nan}

test stats-printed-twice {a margin printed twice in one log stops the script} -body {
    set base [studytest::runs twice [concat [studytest::spread ss_hot 5.0 4.5] \
        {ss_hot_sample_4 {16_16 4.5 16_16 4.6}}]]
    decision_stats::report [list $base]
} -returnCodes error -match glob -result {*margin_16_16_mv is printed twice}

test stats-no-margin {a log without any margin stops the script} -body {
    set base [studytest::runs no-margin [studytest::spread ss_hot 5.0 4.5]]
    set channel [open [file join $base ss_hot_sample_3 run.log] w]
    puts $channel "Error: no such vector margin"
    close $channel
    decision_stats::report [list $base]
} -returnCodes error -match glob -result {*no margin was printed}

test stats-folder-name {a run folder that names no corner stops the script} -body {
    set base [studytest::runs folder-name [concat [studytest::spread ss_hot 5.0 4.5] \
        {ff_cold_rsh_rppd_286.0 {16_16 14.3}}]]
    decision_stats::report [list $base]
} -returnCodes error -result {run folder ff_cold_rsh_rppd_286.0 names no corner}

test stats-state-missing {a sample without a state stops the script} -body {
    set base [studytest::runs state-missing [concat [studytest::spread ss_hot 5.0 4.5] \
        {ss_hot_sample_4 {8_8 5.0}}]]
    decision_stats::report [list $base]
} -returnCodes error -match glob -result {ss_hot: a sample lacks margin_16_16_mv}

test stats-one-sample {one sample gives no sigma} -body {
    set base [studytest::runs one-sample {ss_hot_sample_1 {16_16 4.5}}]
    decision_stats::report [list $base]
} -returnCodes error -result {a sigma needs two samples or more, not 1}

test stats-nominal-only {a corner without samples stops the script} -body {
    set base [studytest::runs nominal-only {ss_hot {16_16 4.5}}]
    decision_stats::report [list $base]
} -returnCodes error -result {ss_hot has no mismatch samples}

test stats-command-fails {the command exits non-zero on a garbled log} -body {
    set base [studytest::runs command [concat [studytest::spread ss_hot 5.0 4.5] \
        {ss_hot_sample_4 {8_8 5.0 16_16 4.4x}}]]
    list [catch {exec tclsh $studytest::statistics $base} message] \
        [string match "*not a number: 4.4x*" $message]
} -result {1 1}

cleanupTests
