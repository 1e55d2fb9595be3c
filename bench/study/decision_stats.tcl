#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# decision_stats.tcl    Margin statistics of decision_dc runs per corner
# ----------------------------------------------------------------------------

namespace eval decision_stats {
    variable target_mv 1.5
}

# ============================================================================
# Reading the runs
# ============================================================================

proc decision_stats::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# margin figures of one run log, state to value
proc decision_stats::margins {log} {
    if {![file isfile $log]} {
        error "no run log $log"
    }
    set found [dict create]
    foreach {line state value} [regexp -all -line -inline \
            {^margin_(\d+_\d+)_mv = (.*)$} [read_text $log]] {
        set value [string trim $value]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$log: margin_${state}_mv is not a number: $value"
        }
        if {[dict exists $found $state]} {
            error "$log: margin_${state}_mv is printed twice"
        }
        dict set found $state $value
    }
    if {[dict size $found] == 0} {
        error "$log: no margin was printed"
    }
    return $found
}

# Every run folder of signoff sim is named after its corner, with
# _sample_N added for a mismatch sample. Other names are refused.
proc decision_stats::collect {folders} {
    set runs [dict create]
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            error "no folder $folder"
        }
        foreach path [lsort [glob -nocomplain -type d -directory $folder *]] {
            set name [file tail $path]
            if {[regexp {^(.+)_sample_(\d+)$} $name -> corner sample]} {
                set kind samples
            } elseif {[regexp {^[A-Za-z]\w*$} $name]} {
                set corner $name
                set kind nominal
            } else {
                error "run folder $name names no corner"
            }
            set list {}
            if {[dict exists $runs $corner $kind]} {
                set list [dict get $runs $corner $kind]
            }
            lappend list [margins [file join $path run.log]]
            dict set runs $corner $kind $list
        }
    }
    if {[dict size $runs] == 0} {
        error "no runs in [join $folders {, }]"
    }
    return $runs
}

# ============================================================================
# Statistics
# ============================================================================

proc decision_stats::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# sample standard deviation, as signoff takes it
proc decision_stats::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two samples or more, not $count"
    }
    set centre [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Rows of one corner: state, nominal, mean, sigma, mean less three sigma.
# Every sample must print every state that the first one prints.
proc decision_stats::corner_rows {corner groups} {
    if {![dict exists $groups samples]} {
        error "$corner has no mismatch samples"
    }
    set samples [dict get $groups samples]
    set nominal {}
    if {[dict exists $groups nominal]} {
        set nominal [lindex [dict get $groups nominal] 0]
    }
    set states [dict keys [lindex $samples 0]]
    set rows {}
    foreach state $states {
        set values {}
        foreach sample $samples {
            if {![dict exists $sample $state]} {
                error "$corner: a sample lacks margin_${state}_mv"
            }
            lappend values [dict get $sample $state]
        }
        set centre [mean $values]
        set spread [sigma $values]
        set level "not run"
        if {[dict exists $nominal $state]} {
            set level [dict get $nominal $state]
        }
        lappend rows [list $state $level $centre $spread [expr {$centre - 3 * $spread}]]
    }
    return $rows
}

# the state with the least mean less three sigma, the first of equals
proc decision_stats::worst {rows} {
    set chosen [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 4] < [lindex $chosen 4]} {
            set chosen $row
        }
    }
    return $chosen
}

proc decision_stats::met {bound} {
    variable target_mv
    return [expr {$bound >= $target_mv}]
}

# ============================================================================
# Report
# ============================================================================

proc decision_stats::number {value} {
    if {[string is double -strict $value]} {
        return [format %.3f $value]
    }
    return $value
}

proc decision_stats::report {folders} {
    set runs [collect $folders]
    set lines [list [format "%-8s %-7s %9s %9s %9s %9s %8s" \
        corner state nominal mean sigma bound samples]]
    set verdicts {}
    foreach corner [lsort [dict keys $runs]] {
        set groups [dict get $runs $corner]
        set rows [corner_rows $corner $groups]
        set count [llength [dict get $groups samples]]
        foreach row $rows {
            lassign $row state level centre spread bound
            lappend lines [format "%-8s %-7s %9s %9s %9s %9s %8d" $corner $state \
                [number $level] [number $centre] [number $spread] [number $bound] $count]
        }
        lassign [worst $rows] state - - - bound
        lappend verdicts "$corner worst = $state bound_mv = [number $bound] target_met = [met $bound]"
    }
    return [join [concat $lines $verdicts] \n]
}

# Arguments are run folders of the bench, nominal and sampled. Sourced by
# the tests, the script prints nothing.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: decision_stats.tcl FOLDER ..."
        exit 2
    }
    if {[catch {decision_stats::report $argv} text]} {
        puts stderr "decision_stats: $text"
        exit 1
    }
    puts $text
}
