# ----------------------------------------------------------------------------
# review.test    Scripts and deck behind the design review's cases
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

namespace eval review_test {
    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable folder [file join $root tools review]
    variable deck [file join $root bench review two_pole.sp]
    variable python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
}

# ============================================================================
# Helpers
# ============================================================================

# Runs a script and returns its exit status, its rows as dictionaries and
# its error output. A script that cannot be started is an error.
proc review_test::run {script args} {
    variable folder
    variable python
    set path [file join $folder $script.py]
    set status 0
    set errors [file join [tcltest::temporaryDirectory] review.err]
    if {[catch {exec $python $path {*}$args 2>$errors} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "$script did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    file delete $errors
    return [list $status [rows $output] $message]
}

# Each line holds 'name = value' pairs; a line that does not is an error.
proc review_test::rows {text} {
    set result {}
    foreach line [split [string trim $text] \n] {
        if {$line eq ""} {
            continue
        }
        set pairs [regexp -all -inline {(\w+) = (\S+)} $line]
        if {[llength $pairs] == 0} {
            error "unparsed line: $line"
        }
        set row {}
        foreach {match name value} $pairs {
            dict set row $name $value
        }
        lappend result $row
    }
    return $result
}

# Value of one figure from the row that holds it, the nth such row.
proc review_test::figure {result name {nth 0}} {
    set found {}
    foreach row [lindex $result 1] {
        if {[dict exists $row $name]} {
            lappend found [dict get $row $name]
        }
    }
    if {$nth >= [llength $found]} {
        error "no figure $name ($nth) in [lindex $result 1]"
    }
    return [lindex $found $nth]
}

# Evaluates a Python expression with the review module on the path.
proc review_test::python {module expression} {
    variable folder
    variable python
    set code "import sys; sys.path.insert(0, '$folder'); import $module; print($expression)"
    return [string trim [exec $python -c $code]]
}

proc review_test::near {expected actual tolerance} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}

proc review_test::fails {result} {
    expr {[lindex $result 0] != 0 && [lindex $result 2] ne ""}
}

# Runs the two-pole deck and returns the time to the level per input pole.
proc review_test::deck_times {} {
    variable deck
    set work [file join [tcltest::temporaryDirectory] review_deck]
    file delete -force $work
    file mkdir $work
    set here [pwd]
    cd $work
    try {
        exec ngspice -b $deck >& run.log
    } finally {
        cd $here
    }
    set channel [open [file join $work run.log] r]
    set log [read $channel]
    close $channel
    file delete -force $work
    set times {}
    foreach {line tau time} [regexp -all -line -inline {^input_tau = (\S+) level_ns = (\S+)$} $log] {
        dict set times $tau $time
    }
    return $times
}

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# ============================================================================
# Strobe error and single-pole settling
# ============================================================================

test strobe-table {defaults give the wrong-decision table} -body {
    set result [review_test::run strobe_error]
    list [lindex $result 0] \
        [review_test::near 1.38 [review_test::figure $result distance_sigma 0] 0.005] \
        [review_test::near 8.4e-2 [review_test::figure $result wrong 0] 0.05e-2] \
        [review_test::near 4.41 [review_test::figure $result level_mv 1] 1e-9] \
        [review_test::near 4.05 [review_test::figure $result distance_sigma 1] 0.005] \
        [review_test::near 2.6e-5 [review_test::figure $result wrong 1] 0.05e-5] \
        [review_test::near 4.31 [review_test::figure $result distance_sigma 2] 0.005] \
        [review_test::near 8.1e-6 [review_test::figure $result wrong 2] 0.05e-6]
} -result {0 1 1 1 1 1 1 1}

test strobe-settling {defaults give the settling times of the case} -body {
    set result [review_test::run strobe_error]
    list [review_test::near 7.5 [review_test::figure $result time_ns 0] 0.05] \
        [review_test::near 1.08 [review_test::figure $result time_tau 0] 0.005] \
        [review_test::near 24.4 [review_test::figure $result time_ns 1] 0.05] \
        [review_test::near 3.48 [review_test::figure $result time_tau 1] 0.005] \
        [review_test::near 16.8 [review_test::figure $result added_ns] 0.05]
} -result {1 1 1 1 1}

test strobe-closed-form {settling equals tau ln(2S / (S - V))} -body {
    set result [review_test::run strobe_error --tau 5 --swing 3 --limit 1 --readout-sigma 0.5]
    set early [expr {5 * log(2.0 * 3 / (3 - 1.0))}]
    set late [expr {5 * log(2.0 * 3 / (3 - 2.5))}]
    list [review_test::near $early [review_test::figure $result time_ns 0] 0.005] \
        [review_test::near $late [review_test::figure $result time_ns 1] 0.005]
} -result {1 1}

test strobe-tail {normal tail at three sigma} -body {
    review_test::near 1.3499e-3 [review_test::python strobe_error {strobe_error.wrong_decisions(3.0, 1.0)}] 1e-7
} -result 1

test strobe-level-below-swing {strobe level just below the swing is reached} -body {
    set result [review_test::run strobe_error --readout-sigma 1.0633]
    list [lindex $result 0] [string is double -strict [review_test::figure $result time_ns 1]]
} -result {0 1}

test strobe-level-past-swing {strobe level just past the swing fails} -body {
    review_test::fails [review_test::run strobe_error --readout-sigma 1.07]
} -result 1

test strobe-garbled {a garbled sigma fails without rows} -body {
    set result [review_test::run strobe_error --total-sigma 1.O9]
    list [review_test::fails $result] [llength [lindex $result 1]]
} -result {1 0}

test strobe-negative {a negative time constant fails} -body {
    review_test::fails [review_test::run strobe_error --tau -7]
} -result 1

test strobe-missing {an option without its value fails} -body {
    review_test::fails [review_test::run strobe_error --tau]
} -result 1

# ============================================================================
# Input pole
# ============================================================================

test input-table {defaults give the input-pole table} -body {
    set result [review_test::run input_pole]
    list [lindex $result 0] \
        [review_test::near 22.2 [review_test::figure $result load_kohm] 0.05] \
        [review_test::near 700 [review_test::figure $result capacitance_ff 0] 0.5] \
        [review_test::near 15.6 [review_test::figure $result tau_ns 0] 0.05] \
        [review_test::figure $result after_ns 0] \
        [review_test::near 0.94 [review_test::figure $result left 0] 0.005] \
        [review_test::figure $result after_ns 1] \
        [review_test::near 0.15 [review_test::figure $result left 1] 0.005] \
        [review_test::figure $result gate 2] \
        [review_test::near 467 [review_test::figure $result capacitance_ff 2] 0.5] \
        [review_test::near 10.4 [review_test::figure $result tau_ns 2] 0.05] \
        [review_test::near 0.91 [review_test::figure $result left 2] 0.005] \
        [review_test::near 0.06 [review_test::figure $result left 3] 0.005] \
        [review_test::near 2.0 [review_test::figure $result kickback_mv] 1e-9]
} -result {0 1 1 1 1 1 30 1 saturated 1 1 1 1 1}

test input-one-tau {a kick is down to 1/e after one time constant} -body {
    set result [review_test::run input_pole --after 15.5556]
    review_test::near [expr {exp(-1)}] [review_test::figure $result left 0] 1e-4
} -result 1

test input-garbled {a garbled port count fails without rows} -body {
    set result [review_test::run input_pole --ports 1x8]
    list [review_test::fails $result] [llength [lindex $result 1]]
} -result {1 0}

test input-zero {a zero gate area fails} -body {
    review_test::fails [review_test::run input_pole --area 0]
} -result 1

# ============================================================================
# Two poles
# ============================================================================

test two-pole-table {defaults give the two-pole times of the case} -body {
    set result [review_test::run two_pole]
    list [lindex $result 0] \
        [review_test::near 47.0 [review_test::figure $result time_ns 0] 0.05] \
        [review_test::near 63.5 [review_test::figure $result time_ns 1] 0.05]
} -result {0 1 1}

test two-pole-forward {diode pole faster than the input pole} -body {
    review_test::figure [review_test::run two_pole --diode-tau 7 --input-tau 10.4] time_ns
} -result 46.99

test two-pole-reverse {the same poles in the other order give the same time} -body {
    review_test::figure [review_test::run two_pole --diode-tau 10.4 --input-tau 7] time_ns
} -result 46.99

test two-pole-equal {equal poles meet the double-pole form} -body {
    set equal [review_test::figure [review_test::run two_pole --input-tau 7] time_ns]
    set apart [review_test::figure [review_test::run two_pole --input-tau 7.01] time_ns]
    set response [review_test::python review "review.two_pole($equal, 7.0, 7.0)"]
    list [review_test::near [expr {9.11 / 9.4}] $response 1e-3] \
        [review_test::near $equal $apart 0.05]
} -result {1 1}

test two-pole-single {a vanishing input pole leaves the single pole} -body {
    set single [review_test::figure [review_test::run strobe_error] time_ns 1]
    set double [review_test::figure [review_test::run two_pole --input-tau 0.001] time_ns]
    review_test::near $single $double 0.01
} -result 1

test two-pole-below-swing {a level just below the swing is reached} -body {
    lindex [review_test::run two_pole --level 4.69] 0
} -result 0

test two-pole-past-swing {a level just past the swing fails} -body {
    review_test::fails [review_test::run two_pole --level 4.71]
} -result 1

test two-pole-garbled {a garbled input pole fails without rows} -body {
    set result [review_test::run two_pole --input-tau 10.4 fifteen]
    list [review_test::fails $result] [llength [lindex $result 1]]
} -result {1 0}

test two-pole-deck {the RC deck gives the script's times} -constraints ngspice -body {
    set times [review_test::deck_times]
    set result {}
    foreach tau {7n 10.4n 15.6n} value {7 10.4 15.6} {
        set script [review_test::figure [review_test::run two_pole --input-tau $value] time_ns]
        lappend result [review_test::near $script [dict get $times $tau] 0.01]
    }
    set result
} -result {1 1 1}

# ============================================================================
# Margin statistic
# ============================================================================

test margin-table {defaults give the margin-statistic table} -body {
    set result [review_test::run margin_statistic]
    set figures {}
    foreach nth {0 1} {
        foreach name {sigma_mv pair_mean pair_std pair_figure single_figure} {
            lappend figures [format %.3f [review_test::figure $result $name $nth]]
        }
    }
    list [lindex $result 0] $figures
} -result {0 {1.200 3.745 0.723 1.575 1.105 0.970 3.928 0.585 2.174 1.794}}

test margin-limits {the sigma limits of the pair and of one case} -body {
    set result [review_test::run margin_statistic]
    list [review_test::near 1.23 [review_test::figure $result pair_sigma_limit_mv] 0.005] \
        [review_test::near 1.07 [review_test::figure $result single_sigma_limit_mv] 0.005]
} -result {1 1}

test margin-closed-form {draws agree with the folded normal} -body {
    set result [review_test::run margin_statistic]
    set mean [review_test::figure $result folded_mean_sigmas]
    set spread [review_test::figure $result folded_std_sigmas]
    set checks {}
    foreach nth {0 1} {
        set sigma [review_test::figure $result sigma_mv $nth]
        lappend checks \
            [review_test::near [expr {4.7 - $mean * $sigma}] [review_test::figure $result pair_mean $nth] 0.005] \
            [review_test::near [expr {$spread * $sigma}] [review_test::figure $result pair_std $nth] 0.005]
    }
    set checks
} -result {1 1 1 1}

test margin-worst-forward {positive offset first, the lower case is kept} -body {
    review_test::python margin_statistic {[round(float(value), 6) for value in margin_statistic.worst_of_pair(4.7, margin_statistic.numpy.array([0.3, -0.5]))]}
} -result {[4.4, 4.2]}

test margin-worst-reverse {negative offset first, the lower case is kept} -body {
    review_test::python margin_statistic {[round(float(value), 6) for value in margin_statistic.worst_of_pair(4.7, margin_statistic.numpy.array([-0.3, 0.5]))]}
} -result {[4.4, 4.2]}

test margin-single-limit {one case passes just below its sigma limit and fails just above} -body {
    set below [review_test::figure [review_test::run margin_statistic --sigma 1.0617] single_figure]
    set above [review_test::figure [review_test::run margin_statistic --sigma 1.0717] single_figure]
    list [expr {$below >= 1.5}] [expr {$above < 1.5}]
} -result {1 1}

test margin-pair-limit {the pair passes just below its sigma limit and fails just above} -body {
    set below [review_test::figure [review_test::run margin_statistic --sigma 1.218] pair_figure]
    set above [review_test::figure [review_test::run margin_statistic --sigma 1.238] pair_figure]
    list [expr {$below >= 1.5}] [expr {$above < 1.5}]
} -result {1 1}

test margin-one-draw {a single draw fails} -body {
    review_test::fails [review_test::run margin_statistic --draws 1]
} -result 1

test margin-garbled {a garbled draw count fails without rows} -body {
    set result [review_test::run margin_statistic --draws 1e6]
    list [review_test::fails $result] [llength [lindex $result 1]]
} -result {1 0}

test margin-missing {sigma without a value fails} -body {
    review_test::fails [review_test::run margin_statistic --sigma]
} -result 1

cleanupTests
