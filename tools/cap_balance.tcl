# ----------------------------------------------------------------------------
# cap_balance.tcl    Coupling balance of mirror net pairs
# ----------------------------------------------------------------------------

namespace eval balance {}

# ============================================================================
# Netlist reader
# ============================================================================

# Sums the C elements of an extracted netlist per pair of nets, in fF, as a
# dict keyed by the sorted pair. Net names are taken in capitals. Errors on
# a missing file, a C line that does not parse, or a netlist without any.
proc balance::read_netlist {path} {
    if {![file isfile $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set caps [dict create]
    set count 0
    foreach line $lines {
        if {![regexp -nocase {^C} $line]} {
            continue
        }
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            error "unparsed capacitor line: $line"
        }
        set farad [balance::value $value]
        set a [string toupper $a]
        set b [string toupper $b]
        incr count
        if {$a eq $b} {
            continue
        }
        set key [lsort [list $a $b]]
        set sum [expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}]
        dict set caps $key [expr {$sum + 1e15 * $farad}]
    }
    if {$count == 0} {
        error "no capacitor in $path"
    }
    return $caps
}

# SPICE number with an optional scale suffix, in base units.
proc balance::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum])$} $text -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "bad capacitance $text"
}

# ============================================================================
# Balance
# ============================================================================

# For nets a and b, mirror partners under the map swaps (net -> partner),
# compares a to each neighbour with b to that neighbour's partner. Returns
# a dict of total_a, total_b, worst (neighbour of a), worst_diff and
# total_diff, all in fF. The capacitance between a and b counts in both
# totals. Errors when a or b has no capacitance at all.
proc balance::compare {caps a b swaps} {
    set partner [dict create $a $b $b $a]
    foreach {x y} $swaps {
        dict set partner $x $y
        dict set partner $y $x
    }
    set total_a 0.0
    set total_b 0.0
    set worst ""
    set worst_diff 0.0
    set nets {}
    dict for {key value} $caps {
        lappend nets {*}$key
    }
    foreach net [list $a $b] {
        if {$net ni $nets} {
            error "net $net has no capacitance"
        }
    }
    foreach net [lsort -unique $nets] {
        if {$net in [list $a $b]} {
            continue
        }
        set mirror [expr {[dict exists $partner $net] ? [dict get $partner $net] : $net}]
        set key_a [lsort [list $a $net]]
        set key_b [lsort [list $b $mirror]]
        set cap_a [expr {[dict exists $caps $key_a] ? [dict get $caps $key_a] : 0.0}]
        set cap_b [expr {[dict exists $caps $key_b] ? [dict get $caps $key_b] : 0.0}]
        set total_a [expr {$total_a + $cap_a}]
        set total_b [expr {$total_b + $cap_b}]
        if {$worst eq "" || abs($cap_a - $cap_b) > abs($worst_diff)} {
            set worst $net
            set worst_diff [expr {$cap_a - $cap_b}]
        }
    }
    set between [lsort [list $a $b]]
    if {[dict exists $caps $between]} {
        set total_a [expr {$total_a + [dict get $caps $between]}]
        set total_b [expr {$total_b + [dict get $caps $between]}]
    }
    return [dict create total_a $total_a total_b $total_b worst $worst \
        worst_diff $worst_diff total_diff [expr {$total_a - $total_b}]]
}

# ============================================================================
# Command
# ============================================================================

# tclsh cap_balance.tcl NETLIST A B [A B ...]
# Prints one line per pair, in fF. Every pair named is the mirror of the
# others for the neighbour comparison.
proc balance::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] % 2 != 1} {
        error "usage: cap_balance.tcl NETLIST A B \[A B ...\]"
    }
    set pairs [lmap net [lrange $arguments 1 end] {string toupper $net}]
    set caps [read_netlist [lindex $arguments 0]]
    foreach {a b} $pairs {
        set result [compare $caps $a $b $pairs]
        puts [format "%s %s total %.3f %.3f diff %+.3f worst %s %+.3f" $a $b \
            [dict get $result total_a] [dict get $result total_b] \
            [dict get $result total_diff] [dict get $result worst] \
            [dict get $result worst_diff]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {balance::main $argv} message]} {
        puts stderr "cap_balance: $message"
        exit 1
    }
}
