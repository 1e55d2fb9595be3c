# ----------------------------------------------------------------------------
# array.test    Array generator tests read back from the trimmed array
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# ============================================================================
# Options
# ============================================================================

test array-rows-zero {no data row} -body {
    venda::cim_array -rows 0
} -returnCodes error -match glob -result "*-rows must be a whole number*"

test array-pedestals-garbled {pedestal count that is no number} -body {
    venda::cim_array -pedestals two
} -returnCodes error -match glob -result "*-pedestals must be a whole number*"

test array-unknown {unknown option} -body {
    venda::cim_array -columns 2
} -returnCodes error -match glob -result "*unknown option*"

test bitcell-kind {unknown row kind} -body {
    venda::bitcell_row 0 0 spare 0 g A B
} -returnCodes error -match glob -result "*unknown kind spare*"

# ============================================================================
# Trimmed array
# ============================================================================

set folder [support::generate [file join $support::root cells cim_array_trim.tcl]]
set layout [magfile::read [file join $folder build mag cim_array_trim.mag]]

# Read islands of one column, bottom first, as role letters.
proc array_column {layout group} {
    set marks {}
    foreach label [dict get $layout labels] {
        lassign $label layer x y text
        if {$layer eq "comment"} {
            dict lappend marks [list $x $y] $text
        }
    }
    set result {}
    dict for {point texts} $marks {
        if {"group=$group" ni $texts} continue
        foreach text $texts {
            if {[string match role=* $text]} {
                lappend result [list {*}$point [string range $text 5 end]]
            }
        }
    }
    return $result
}

proc stack {entries x} {
    set column [lmap entry $entries {
        if {[lindex $entry 0] != $x} continue
        set entry
    }]
    return [join [lmap entry [lsort -integer -index 1 $column] {lindex $entry 2}] ""]
}

# Rows from the bottom: edge, two half rows, four pedestals, four data
# rows, edge. The compute column's half rows stay off, so they are dummies.
test array-compute-roles {compute column, access and data islands} -body {
    set entries [array_column $layout compute]
    set columns [lsort -integer -unique [lmap entry $entries {lindex $entry 0}]]
    lmap x $columns {stack $entries $x}
} -result {DDDAAAAAAAAD DDDBBBBBBBBD}

test array-reference-roles {reference column, the half cell conducts} -body {
    set entries [array_column $layout reference]
    set columns [lsort -integer -unique [lmap entry $entries {lindex $entry 0}]]
    lmap x $columns {stack $entries $x}
} -result {DBBBBBBBBBBD DAAAAAAAAAAD}

test array-mirror {reference islands mirror the compute islands about the VDD line} -body {
    set compute [lsort -integer -unique [lmap entry [array_column $layout compute] {lindex $entry 0}]]
    set reference [lsort -integer -unique [lmap entry [array_column $layout reference] {lindex $entry 0}]]
    set axis [expr {[venda::drv width] + [venda::bit vdd_x]}]
    list [expr {$axis - [lindex $compute 0]}] [expr {[lindex $reference 1] - $axis}] \
        [expr {$axis - [lindex $compute 1]}] [expr {[lindex $reference 0] - $axis}]
} -result {5800 5800 4860 4860}

test array-ports {every port is labelled once} -body {
    set names [lmap label [dict get $layout labels] {
        if {[lindex $label 0] eq "comment"} continue
        lindex $label 3
    }]
    list [llength $names] [llength [lsort -unique $names]] [lsort [lsearch -all -inline $names RWL*]]
} -result {20 20 {RWL0 RWL1 RWL2 RWL3 RWLR0 RWLR1 RWLR2 RWLR3}}

# ============================================================================
# Schematics
# ============================================================================

# The committed schematics must be what the generator writes from the
# committed leaf cells, or LVS compares the layout with a stale netlist.
foreach {name rows pedestals} {cim_array 16 4 cim_array_trim 4 4} {
    test netlist-$name "committed $name equals the generator output" -body {
        set path [file join [temporaryDirectory] $name.spice]
        exec tclsh [file join $support::root tools array_netlist.tcl] $name $rows $pedestals $path 2>@1
        set fresh [open $path r]
        set text [string map [list $path netlist/$name.spice] [read $fresh]]
        close $fresh
        set committed [open [file join $support::root netlist $name.spice] r]
        set same [expr {$text eq [read $committed]}]
        close $committed
        set same
    } -result 1
}

test netlist-no-rows {generator refuses an array without data rows} -body {
    exec tclsh [file join $support::root tools array_netlist.tcl] cim_array 0 4 \
        [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result "*N must be an integer of at least 1*"

cleanupTests
