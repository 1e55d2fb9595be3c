# ----------------------------------------------------------------------------
# antenna.test    Marker count of antenna reports
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

namespace eval antenna_test {
    variable tests [file dirname [file normalize [info script]]]
    variable script [file join [file dirname $tests] tools antenna_count.tcl]
    variable cases [file join $tests cases]
    variable clean [file join $cases antenna_clean.lyrdb]
    variable one [file join $cases antenna_one.lyrdb]
    variable two [file join $cases antenna_two.lyrdb]
    variable truncated [file join $cases antenna_truncated.lyrdb]
}
source $antenna_test::script

# Runs the count as make does and returns its exit status and its output.
proc antenna_test::count {args} {
    variable script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "count did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [split [string trim $output] \n]]
}

# Writes a variant of a case report into the scratch folder.
proc antenna_test::variant {name source replacements} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    return [makeFile [string map $replacements $text] $name]
}

# ============================================================================
# Counts
# ============================================================================

test count-clean {report without markers passes with count 0} -body {
    antenna_test::count mirror_1to4 $antenna_test::clean
} -match regexp -result {^0 \{\{mirror_1to4 +0\} \{antenna markers = 0\}\}$}

test count-one {one marker fails with count 1 and names its rule} -body {
    antenna_test::count mirror_1to4 $antenna_test::one
} -match regexp -result {^1 \{\{mirror_1to4 +1  Ant\.b_Metal1 \(1\)\} \{antenna markers = 1\}\}$}

test count-unequal-forward {one then two markers, total 3} -body {
    antenna_test::count mirror_1to4 $antenna_test::one readout_mirror $antenna_test::two
} -match regexp -result {^1 \{\{mirror_1to4 +1  Ant\.b_Metal1 \(1\)\} \{readout_mirror +2  Ant\.b_Metal2 \(1\), Ant\.d_Via1 \(1\)\} \{antenna markers = 3\}\}$}

test count-unequal-reverse {two then one markers, total 3} -body {
    antenna_test::count readout_mirror $antenna_test::two mirror_1to4 $antenna_test::one
} -match regexp -result {^1 \{\{readout_mirror +2  Ant\.b_Metal2 \(1\), Ant\.d_Via1 \(1\)\} \{mirror_1to4 +1  Ant\.b_Metal1 \(1\)\} \{antenna markers = 3\}\}$}

test count-clean-beside-marker {clean cell and one marker, total 1 on the right cell} -body {
    antenna_test::count readout_mirror [antenna_test::variant clean_readout.lyrdb $antenna_test::clean {mirror_1to4 readout_mirror}] mirror_1to4 $antenna_test::one
} -match regexp -result {^1 \{\{readout_mirror +0\} \{mirror_1to4 +1  Ant\.b_Metal1 \(1\)\} \{antenna markers = 1\}\}$}

# ============================================================================
# Reports that cannot be counted
# ============================================================================

test report-missing {missing report fails without a total} -body {
    antenna_test::count mirror_1to4 [file join [temporaryDirectory] absent.lyrdb]
} -match glob -result {2 {{mirror_1to4  error  no report at *} {antenna markers unknown, 1 of 1 reports unreadable}}}

test report-missing-beside-clean {clean report does not hide a missing one} -body {
    antenna_test::count mirror_1to4 $antenna_test::clean readout_mirror [file join [temporaryDirectory] absent.lyrdb]
} -match glob -result {2 {{mirror_1to4 * 0} {readout_mirror  error  no report at *} {antenna markers unknown, 1 of 2 reports unreadable}}}

test report-empty {zero-byte report fails} -setup {
    set empty [file join [temporaryDirectory] empty.lyrdb]
    close [open $empty w]
} -body {
    antenna_test::count mirror_1to4 $empty
} -cleanup {
    file delete $empty
} -match glob -result {2 {{mirror_1to4  error  empty report *} *}}

test report-truncated {report cut inside an item fails} -body {
    antenna_test::count readout_mirror $antenna_test::truncated
} -match glob -result {2 {{readout_mirror  error  garbled report *} *}}

test report-cut-anywhere {clean report cut at any line fails} -body {
    set channel [open $antenna_test::clean r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set passed {}
    for {set end 0} {$end < [llength $lines] - 1} {incr end} {
        set text [join [lrange $lines 0 $end] \n]
        set path [makeFile $text cut.lyrdb]
        if {![catch {antenna::read_report $path mirror_1to4}]} {
            lappend passed $end
        }
    }
    set passed
} -result {}

test report-other-cell {report of another cell fails} -body {
    antenna_test::count readout_mirror $antenna_test::clean
} -match glob -result {2 {{readout_mirror  error  report * is of cell 'mirror_1to4', not readout_mirror} *}}

test report-unknown-rule {item of a rule the report does not list fails} -body {
    antenna_test::count mirror_1to4 [antenna_test::variant unknown_rule.lyrdb $antenna_test::one {'Ant.b_Metal1' 'Ant.b_Metal9'}]
} -match glob -result {2 {{mirror_1to4  error  item of unknown rule 'Ant.b_Metal9' *} *}}

test report-no-categories {report without rule categories fails} -body {
    set channel [open $antenna_test::clean r]
    set text [read $channel]
    close $channel
    regsub {<categories>.*</categories>} $text {<categories/>} text
    antenna_test::count mirror_1to4 [makeFile $text no_rules.lyrdb]
} -match glob -result {2 {{mirror_1to4  error  no rule categories in *} *}}

test report-attribute {tag with an attribute is taken as garbled} -body {
    antenna_test::count mirror_1to4 [antenna_test::variant attribute.lyrdb $antenna_test::one {<item> {<item id="1">}}]
} -match glob -result {2 {{mirror_1to4  error  garbled report *} *}}

test count-no-arguments {no cell given fails} -body {
    lindex [antenna_test::count] 0
} -result 2

test count-odd-arguments {cell without its report fails} -body {
    lindex [antenna_test::count mirror_1to4] 0
} -result 2

cleanupTests
