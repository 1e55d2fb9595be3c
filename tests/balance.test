# ----------------------------------------------------------------------------
# balance.test    Coupling balance of mirror net pairs
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

namespace eval balance_test {
    variable tests [file dirname [file normalize [info script]]]
    variable script [file join [file dirname $tests] tools cap_balance.tcl]
    variable case [file join $tests cases balance_case.spice]
}
source $balance_test::script

proc balance_test::within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {[string is double -strict $want]} {
            if {![string is double -strict $have] || abs($want - $have) > 1e-9} {
                return 0
            }
        } elseif {$want ne $have} {
            return 0
        }
    }
    return 1
}
customMatch fF balance_test::within

proc balance_test::result {caps a b swaps} {
    set result [balance::compare $caps $a $b $swaps]
    lmap key {total_a total_b worst worst_diff total_diff} {dict get $result $key}
}

test balance-read {sums by net pair in fF, any case, any suffix} -body {
    set caps [balance::read_netlist $balance_test::case]
    list [dict get $caps {A P}] [dict get $caps {B Q}] [dict get $caps {B N2}]
} -match fF -result {5.0 5.0 2.0}

test balance-worst-first {larger difference on A's side is the worst} -body {
    set caps [balance::read_netlist $balance_test::case]
    balance_test::result $caps A B {A B P Q}
} -match fF -result {9.5 8.5 N1 2.0 1.0}

test balance-worst-second {larger difference on B's side is the worst} -body {
    set caps [balance::read_netlist $balance_test::case]
    dict set caps {A N1} 1.5
    dict set caps {A N2} -1.0
    balance_test::result $caps A B {A B P Q}
} -match fF -result {6.0 8.5 N2 -3.0 -2.5}

test balance-mirror {a neighbour is compared with its partner} -body {
    set caps [balance::read_netlist $balance_test::case]
    dict get [balance::compare $caps P Q {A B P Q}] worst_diff
} -match fF -result 0.0

test balance-unknown-net {a net without capacitance fails} -body {
    balance::compare [balance::read_netlist $balance_test::case] A Z {A Z}
} -returnCodes error -result {net Z has no capacitance}

test balance-garbled {an unparsed capacitor line fails} -setup {
    set garbled [makeFile "C0 A B\nC1 A C 1f\n" garbled_balance.spice]
} -body {
    balance::read_netlist $garbled
} -returnCodes error -result {unparsed capacitor line: C0 A B}

test balance-bad-value {a value that is no number fails} -setup {
    set bad [makeFile "C0 A B 1x\n" bad_balance.spice]
} -body {
    balance::read_netlist $bad
} -returnCodes error -result {bad capacitance 1x}

test balance-missing {a missing netlist fails} -body {
    balance::read_netlist [file join $balance_test::tests cases no_such.spice]
} -returnCodes error -match glob -result {no netlist at *no_such.spice}

test balance-empty {a netlist without capacitors fails} -setup {
    set empty [makeFile "* nothing\n" empty_balance.spice]
} -body {
    balance::read_netlist $empty
} -returnCodes error -match glob -result {no capacitor in *}

test balance-command {the command prints one line per pair} -body {
    exec [info nameofexecutable] $balance_test::script $balance_test::case A B P Q
} -result "A B total 9.500 8.500 diff +1.000 worst N1 +2.000\nP Q total 9.000 9.000 diff +0.000 worst A +0.000"

test balance-command-usage {an odd net list fails} -body {
    catch {exec [info nameofexecutable] $balance_test::script $balance_test::case A} output
    string match "*usage*" $output
} -result 1

cleanupTests
