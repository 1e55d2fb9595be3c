# ----------------------------------------------------------------------------
# all.tcl    Runs every tcltest file and prints the totals
# ----------------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file delete -force $scratch
file mkdir $scratch
set record [file join $scratch results.txt]

tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 \
    -outfile $record -errfile $record {*}$argv
tcltest::runAllTests

set channel [open $record r]
set text [read $channel]
close $channel
puts -nonewline $text

# the totals line is the only verdict; a missing one is a failure
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "0 passed, 1 failed"
    exit 1
}
if {$total == 0} {
    puts "0 passed, 1 failed"
    exit 1
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || [string match "*Test files exiting with errors*" $text]}]
