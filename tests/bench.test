# ----------------------------------------------------------------------------
# bench.test    Gain bench measurement on an ideal stand-in mirror
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

namespace eval bench {
    variable tests [file dirname [file normalize [info script]]]
    variable deck [file join [file dirname $tests] bench readout_gain.sp]
    variable ports_deck [file join [file dirname $tests] bench readout_gain_ports.sp]
    variable standin [file join $tests cases readout_standin.spice]
    variable nmos [file join $tests cases nmos_standin.spice]
}

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# Runs a gain bench in its own folder on the stand-in, or on no mirror at
# all when errors is empty, and returns the exit status and the figures.
proc bench::run {name {errors {}} {mirror ""} {bench ""} {extra {}}} {
    variable deck
    variable standin
    set source [expr {$mirror eq "" ? $standin : $mirror}]
    set bench [expr {$bench eq "" ? $deck : $bench}]
    set folder [file join [tcltest::temporaryDirectory] bench $name]
    file delete -force $folder
    file mkdir $folder

    # The bench's first line is its title, so it is dropped and the wrapper
    # supplies its own.
    set channel [open $bench r]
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
    set garbled [makeFile ".subckt readout_mirror RBL OUT VDD\nBout VDD OUT I = ((\n.ends readout_mirror\n" garbled_mirror.spice]
} -body {
    lassign [bench::run garbled-mirror {0.1 0.1} $garbled] failed figures
    list $failed [dict exists $figures gain_err_pct]
} -result {1 0}

# ============================================================================
# Gain on read ports
# ============================================================================

proc bench::ports {name errors key} {
    variable ports_deck
    variable nmos
    lassign [run $name $errors "" $ports_deck [list $nmos]] failed figures
    if {$failed} {
        error "ngspice failed on case $name"
    }
    return [dict get $figures $key]
}

test ports-worst-mid {mid-scale error larger} -constraints ngspice -body {
    bench::ports ports-worst-mid {0.6 -0.3} gain_err_ports_pct
} -match tolerance -result 0.6

test ports-worst-full {full-scale error larger} -constraints ngspice -body {
    bench::ports ports-worst-full {-0.2 0.9} gain_err_ports_pct
} -match tolerance -result 0.9

test ports-worst-negative {negative error larger, reported as its magnitude} -constraints ngspice -body {
    bench::ports ports-worst-negative {-1.1 0.5} gain_err_ports_pct
} -match tolerance -result 1.1

test ports-unit {unit current read from the port count} -constraints ngspice -body {
    bench::ports ports-unit {0.0 0.0} unit_full_ua
} -match tolerance -result 5.0

test ports-no-mirror {no readout_mirror, run fails and prints no figure} -constraints ngspice -body {
    lassign [bench::run ports-no-mirror {} "" $bench::ports_deck [list $bench::nmos]] failed figures
    list $failed [dict exists $figures gain_err_ports_pct]
} -result {1 0}

cleanupTests
