#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# comparator_stats.tcl    Sample statistics of comparator study runs
# ----------------------------------------------------------------------------

namespace eval comparator_stats {
    variable limit_mv 1.5
}

# ============================================================================
# Reading the runs
# ============================================================================

proc comparator_stats::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# value of each named figure in one run log
proc comparator_stats::figures {log names} {
    if {![file isfile $log]} {
        error "no run log $log"
    }
    set text [read_text $log]
    set found [dict create]
    foreach name $names {
        set lines [regexp -all -line -inline "^$name = (.*)\$" $text]
        if {[llength $lines] == 0} {
            continue
        }
        if {[llength $lines] > 2} {
            error "$log: $name is printed twice"
        }
        set value [string trim [lindex $lines 1]]
        if {![string is double -strict $value]} {
            error "$log: $name is not a number: $value"
        }
        dict set found $name $value
    }
    return $found
}

# Samples of every bench and corner under the spec folder of one signoff
# sim output, as bench, corner and a list of figure dictionaries. Nominal
# runs are left out.
proc comparator_stats::collect {folder names} {
    set spec [file join $folder spec]
    if {![file isdirectory $spec]} {
        error "no folder $spec"
    }
    set runs [dict create]
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        foreach path [lsort -dictionary [glob -nocomplain -type d -directory $bench *]] {
            if {![regexp {^(.+)_sample_\d+$} [file tail $path] -> corner]} {
                continue
            }
            set key [list [file tail $bench] $corner]
            set list {}
            if {[dict exists $runs $key]} {
                set list [dict get $runs $key]
            }
            lappend list [figures [file join $path run.log] $names]
            dict set runs $key $list
        }
    }
    if {[dict size $runs] == 0} {
        error "no mismatch samples in $folder"
    }
    return $runs
}

# ============================================================================
# Statistics
# ============================================================================

proc comparator_stats::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# sample standard deviation, as signoff takes it
proc comparator_stats::sigma {values} {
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

# Count, samples without the figure, mean, sigma, mean less and plus
# three sigma, least and greatest. A sample whose run failed prints no
# figure; it is counted and left out, never taken as zero.
proc comparator_stats::row {name samples} {
    set values {}
    set lacking 0
    foreach sample $samples {
        if {[dict exists $sample $name]} {
            lappend values [dict get $sample $name]
        } else {
            incr lacking
        }
    }
    set centre [mean $values]
    set spread [sigma $values]
    set sorted [lsort -real $values]
    return [list [llength $values] $lacking $centre $spread \
        [expr {$centre - 3 * $spread}] [expr {$centre + 3 * $spread}] \
        [lindex $sorted 0] [lindex $sorted end]]
}

# both bounds within the row's limit
proc comparator_stats::met {low high} {
    variable limit_mv
    return [expr {$low >= -$limit_mv && $high <= $limit_mv}]
}

# ============================================================================
# Report
# ============================================================================

proc comparator_stats::number {value} {
    return [format %.3f $value]
}

proc comparator_stats::report {folder names} {
    set runs [collect $folder $names]
    set lines [list [format "%-28s %-10s %-16s %3s %6s %8s %8s %8s %8s %8s %8s %3s" \
        bench corner figure n failed mean sigma low high least greatest met]]
    foreach key [lsort [dict keys $runs]] {
        lassign $key bench corner
        set samples [dict get $runs $key]
        foreach name $names {
            set printed 0
            foreach sample $samples {
                incr printed [dict exists $sample $name]
            }
            if {$printed == 0} {
                continue
            }
            lassign [row $name $samples] count lacking centre spread low high least greatest
            lappend lines [format "%-28s %-10s %-16s %3d %6d %8s %8s %8s %8s %8s %8s %3d" \
                $bench $corner $name $count $lacking [number $centre] [number $spread] \
                [number $low] [number $high] [number $least] [number $greatest] [met $low $high]]
        }
    }
    if {[llength $lines] == 1} {
        error "no sample prints [join $names {, }]"
    }
    return [join $lines \n]
}

# Arguments are one output folder of signoff sim and the figures. Sourced
# by the tests, the script prints nothing.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: comparator_stats.tcl FOLDER FIGURE ..."
        exit 2
    }
    if {[catch {comparator_stats::report [lindex $argv 0] [lrange $argv 1 end]} text]} {
        puts stderr "comparator_stats: $text"
        exit 1
    }
    puts $text
}
