# ----------------------------------------------------------------------------
# sequencer.test    Sequencer RTL, Icarus testbench and d_cosim model
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

namespace eval sequencer_test {
    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable source [file join $root rtl cim_sequencer.v]
    variable testbench [file join $root rtl cim_sequencer_tb.v]
    variable deck [file join $root bench sequencer sequencer_cosim.sp]
    variable trim_deck [file join $root bench sequencer sequencer_cosim_trim.sp]
    variable faults [file join $tests faults]
    variable cases [file join $tests cases]
    variable clean {}
    variable clean_decks {}
}

# ============================================================================
# Helpers
# ============================================================================

# Figures from lines of 'name = value' pairs. A line without a pair, a
# value that is not a number and a name given twice are errors.
proc sequencer_test::figures {text} {
    set result {}
    foreach line [split [string trim $text] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set pairs [regexp -all -inline {(\w+) = (\S+)} $line]
        if {[llength $pairs] == 0} {
            error "unparsed line: $line"
        }
        foreach {match name value} $pairs {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            if {[dict exists $result $name]} {
                error "figure $name given twice"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc sequencer_test::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# Selected figures as a flat list, for one comparison per test.
proc sequencer_test::pick {figures args} {
    set result {}
    foreach name $args {
        lappend result $name [figure $figures $name]
    }
    return $result
}

proc sequencer_test::folder {name} {
    set work [file join [tcltest::temporaryDirectory] sequencer $name]
    file delete -force $work
    file mkdir $work
    return $work
}

# Compiles the testbench against a sequencer source and runs it.
proc sequencer_test::bench {rows {design ""}} {
    variable source
    variable testbench
    if {$design eq ""} {
        set design $source
    }
    set work [folder bench_$rows]
    set image [file join $work testbench.vvp]
    exec iverilog -g2012 -P cim_sequencer_tb.ROWS=$rows -o $image $testbench $design
    return [figures [exec vvp -n $image]]
}

# The unchanged design is run once per height and kept.
proc sequencer_test::clean {rows} {
    variable clean
    if {![dict exists $clean $rows]} {
        dict set clean $rows [bench $rows]
    }
    return [dict get $clean $rows]
}

# Copies the project files a patch touches, applies it and returns the copy.
proc sequencer_test::patched {name paths} {
    variable root
    variable faults
    set work [folder $name]
    foreach path $paths {
        file mkdir [file join $work [file dirname $path]]
        file copy [file join $root $path] [file join $work $path]
    }
    exec patch -s -p1 -d $work -i [file join $faults $name.patch]
    return $work
}

# Warnings of Yosys on reading and elaborating a source; a run that does
# not reach the end of its script is an error.
proc sequencer_test::yosys_warnings {design top {rows ""}} {
    set script "read_verilog $design; "
    if {$rows ne ""} {
        append script "chparam -set ROWS $rows $top; "
    }
    append script "hierarchy -check -top $top; proc; opt; check -assert"
    set log [exec yosys -p $script 2>@1]
    if {![string match "*End of script*" $log]} {
        error "yosys did not finish"
    }
    return [regexp -all -line {Warning:} $log]
}

# Ports of a built model in the order d_cosim takes them, from the headers
# that vlnggen writes, as name and most significant bit.
proc sequencer_test::model_ports {rows direction} {
    variable root
    set header [file join $root build cosim rows$rows cim_sequencer_obj_dir $direction.h]
    set channel [open $header r]
    set text [read $channel]
    close $channel
    set result {}
    foreach {match name msb lsb} [regexp -all -inline {VL_DATA\(\d+,(\w+),(\d+),(\d+)\)} $text] {
        if {$lsb != 0} {
            error "port $name does not end at bit 0"
        }
        lappend result $name $msb
    }
    if {[llength $result] == 0} {
        error "no ports in $header"
    }
    return $result
}

proc sequencer_test::build_model {} {
    variable root
    exec make -s -C $root model
}

# Figures printed by the d_cosim deck; the deck runs from the project root,
# where its model path points.
proc sequencer_test::cosim {deckfile} {
    variable root
    build_model
    set here [pwd]
    cd $root
    try {
        set log [exec ngspice -b $deckfile 2>@1]
    } finally {
        cd $here
    }
    # ngspice goes on without a model it cannot load, with every output low
    if {[regexp {failed to load simulation binary|Cannot open shared library} $log]} {
        error "d_cosim model not loaded"
    }
    set lines [regexp -all -line -inline {^(?:count_a|ramp_lines|stored|count_b|ped_ns) = .*$} $log]
    if {[llength $lines] != 5} {
        error "deck printed [llength $lines] of its 5 figure lines"
    }
    return [figures [join $lines \n]]
}

# The unchanged decks are run once each and kept.
proc sequencer_test::clean_cosim {deckfile} {
    variable clean_decks
    if {![dict exists $clean_decks $deckfile]} {
        dict set clean_decks $deckfile [cosim $deckfile]
    }
    return [dict get $clean_decks $deckfile]
}

# Figures of a deck that differ from the sequence it runs, at 16 rows or
# at 4.
proc sequencer_test::cosim_misses {figures {rows 16}} {
    set expected {
        count_a 1 done_a 1 over_a 0 word_a 2 ramp_lines 1 ramp_line 0
        stored 1 ped 1 done_b 1 over_b 0
    }
    dict set expected count_b $rows
    dict set expected word_b [expr {(1 << $rows) - 1}]
    set misses {}
    dict for {name value} $expected {
        if {[figure $figures $name] != $value} {
            lappend misses $name
        }
    }
    return $misses
}

proc sequencer_test::planted_bench {name {rows 16}} {
    set work [patched $name {rtl/cim_sequencer.v}]
    return [bench $rows [file join $work rtl cim_sequencer.v]]
}

proc sequencer_test::planted_cosim {name {rows 16}} {
    set deckfile [expr {$rows == 16 ? "sequencer_cosim.sp" : "sequencer_cosim_trim.sp"}]
    set work [patched $name [list bench/sequencer/$deckfile bench/sequencer/sequencer_figures.inc]]
    return [cosim_misses [cosim [file join $work bench sequencer $deckfile]] $rows]
}

testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]
testConstraint yosys [expr {[auto_execok yosys] ne ""}]
testConstraint verilator [expr {[auto_execok verilator] ne ""}]
testConstraint cosim [expr {[auto_execok ngspice] ne "" && [auto_execok verilator] ne ""}]

# ============================================================================
# Figure reader
# ============================================================================

test sequencer-figures-read {pairs on one line and on several} -body {
    sequencer_test::figures "a = 1 b = 2\nc = 16\n"
} -result {a 1 b 2 c 16}

test sequencer-figures-garbled {a line without a pair fails} -body {
    sequencer_test::figures "a = 1\nVCD warning: nothing here\n"
} -returnCodes error -result {unparsed line: VCD warning: nothing here}

test sequencer-figures-value {a value that is not a number fails} -body {
    sequencer_test::figures "count = 1x"
} -returnCodes error -result {figure count is not a number: 1x}

test sequencer-figures-twice {a figure given twice fails} -body {
    sequencer_test::figures "count = 1\ncount = 2"
} -returnCodes error -result {figure count given twice}

test sequencer-figures-missing {a missing figure fails} -body {
    sequencer_test::figure [sequencer_test::figures "count = 1"] done
} -returnCodes error -result {no figure done}

# ============================================================================
# Source
# ============================================================================

test sequencer-yosys-16 {Yosys reads the 16-row sequencer without warnings} -constraints yosys -body {
    sequencer_test::yosys_warnings $sequencer_test::source cim_sequencer
} -result 0

test sequencer-yosys-4 {Yosys reads the 4-row sequencer without warnings} -constraints yosys -body {
    sequencer_test::yosys_warnings $sequencer_test::source cim_sequencer 4
} -result 0

test sequencer-yosys-warning {the count sees a warning of Yosys} -constraints yosys -body {
    sequencer_test::yosys_warnings [file join $sequencer_test::cases sequencer_warning.v] warned
} -result 1

test sequencer-lint {Verilator lints both heights clean with every warning on} -constraints verilator -body {
    set result {}
    foreach rows {16 4} {
        lappend result [catch {exec verilator --lint-only -Wall -GROWS=$rows $sequencer_test::source 2>@1}]
    }
    set result
} -result {0 0}

# ============================================================================
# Icarus testbench, 16 rows
# ============================================================================

test sequencer-16-conversions {every n from 0 to 16 counts n in n + 1 steps} -constraints icarus -body {
    sequencer_test::pick [sequencer_test::clean 16] conversions conversion_errors draw_errors timeouts
} -result {conversions 103 conversion_errors 0 draw_errors 0 timeouts 0}

test sequencer-16-idle {a conversion from an idle column waits t_wake} -constraints icarus -body {
    sequencer_test::pick [sequencer_test::clean 16] idle_start_count idle_start_steps first_eq_after_ped wake_errors
} -result {idle_start_count 2 idle_start_steps 3 first_eq_after_ped 300 wake_errors 0}

test sequencer-16-timing {no timing rule broken on any step} -constraints icarus -body {
    sequencer_test::pick [sequencer_test::clean 16] steps_checked wordline_edges eq_width_errors \
        early_strobes strobe_errors ped_drops ramp_errors vector_changes
} -result {steps_checked 957 wordline_edges 0 eq_width_errors 0 early_strobes 0 strobe_errors 0 ped_drops 0 ramp_errors 0 vector_changes 0}

test sequencer-16-write-read {writes and read-back of a checkerboard and its inverse} -constraints icarus -body {
    sequencer_test::pick [sequencer_test::clean 16] writes write_errors wwl_pulses write_timing_errors reads read_errors
} -result {writes 55 write_errors 0 wwl_pulses 896 write_timing_errors 0 reads 32 read_errors 0}

test sequencer-16-requests {requests while busy are ignored, and together taken in order} -constraints icarus -body {
    sequencer_test::pick [sequencer_test::clean 16] busy_errors priority_errors
} -result {busy_errors 0 priority_errors 0}

test sequencer-16-stuck-one {comparator stuck at 1: full count, over set} -constraints icarus -body {
    sequencer_test::pick [sequencer_test::clean 16] stuck_one_count stuck_one_over stuck_one_done stuck_one_steps
} -result {stuck_one_count 16 stuck_one_over 1 stuck_one_done 1 stuck_one_steps 17}

test sequencer-16-stuck-zero {comparator stuck at 0: count 0 after one step} -constraints icarus -body {
    sequencer_test::pick [sequencer_test::clean 16] stuck_zero_count stuck_zero_over stuck_zero_done \
        stuck_zero_steps timeouts_after_stuck breaches_after_stuck
} -result {stuck_zero_count 0 stuck_zero_over 0 stuck_zero_done 1 stuck_zero_steps 1 timeouts_after_stuck 0 breaches_after_stuck 0}

# ============================================================================
# Icarus testbench, 4 rows
# ============================================================================

test sequencer-4-conversions {every n from 0 to 4 on the trimmed height} -constraints icarus -body {
    sequencer_test::pick [sequencer_test::clean 4] rows conversions conversion_errors idle_start_count \
        first_eq_after_ped
} -result {rows 4 conversions 31 conversion_errors 0 idle_start_count 2 first_eq_after_ped 300}

test sequencer-4-timing {no timing rule broken on the trimmed height} -constraints icarus -body {
    sequencer_test::pick [sequencer_test::clean 4] steps_checked wordline_edges eq_width_errors \
        early_strobes strobe_errors ped_drops ramp_errors vector_changes wake_errors write_timing_errors
} -result {steps_checked 105 wordline_edges 0 eq_width_errors 0 early_strobes 0 strobe_errors 0 ped_drops 0 ramp_errors 0 vector_changes 0 wake_errors 0 write_timing_errors 0}

test sequencer-4-write-read {write and read-back on the trimmed height} -constraints icarus -body {
    sequencer_test::pick [sequencer_test::clean 4] writes write_errors reads read_errors busy_errors \
        priority_errors timeouts
} -result {writes 19 write_errors 0 reads 8 read_errors 0 busy_errors 0 priority_errors 0 timeouts 0}

test sequencer-4-stuck {stuck comparators on the trimmed height} -constraints icarus -body {
    sequencer_test::pick [sequencer_test::clean 4] stuck_one_count stuck_one_over stuck_one_steps \
        stuck_zero_count stuck_zero_over stuck_zero_steps breaches_after_stuck
} -result {stuck_one_count 4 stuck_one_over 1 stuck_one_steps 5 stuck_zero_count 0 stuck_zero_over 0 stuck_zero_steps 1 breaches_after_stuck 0}

# ============================================================================
# Planted sequencer bugs
# ============================================================================

test sequencer-bug-lines-late {a ramp line one cycle after EQ rises is caught} -constraints icarus -body {
    set figures [sequencer_test::planted_bench sequencer_lines_late]
    expr {[sequencer_test::figure $figures wordline_edges] > 0}
} -result 1

test sequencer-bug-count-stop {counting the stopping step is caught} -constraints icarus -body {
    set figures [sequencer_test::planted_bench sequencer_count_stop]
    list [expr {[sequencer_test::figure $figures conversion_errors] > 0}] \
        [sequencer_test::figure $figures stuck_zero_count]
} -result {1 1}

test sequencer-bug-ped-released {PED falling between conversions is caught} -constraints icarus -body {
    set figures [sequencer_test::planted_bench sequencer_ped_released]
    expr {[sequencer_test::figure $figures ped_drops] > 0}
} -result 1

test sequencer-bug-strobe-early {a strobe at t_s - 1 is caught} -constraints icarus -body {
    set figures [sequencer_test::planted_bench sequencer_strobe_early]
    expr {[sequencer_test::figure $figures early_strobes] > 0}
} -result 1

test sequencer-bug-wake-short {a wait of t_wake - 1 is caught} -constraints icarus -body {
    set figures [sequencer_test::planted_bench sequencer_wake_short]
    list [expr {[sequencer_test::figure $figures wake_errors] > 0}] \
        [sequencer_test::figure $figures first_eq_after_ped]
} -result {1 299}

test sequencer-bug-vector-moves {RWL changing while k steps is caught} -constraints icarus -body {
    set figures [sequencer_test::planted_bench sequencer_vector_moves]
    expr {[sequencer_test::figure $figures vector_changes] > 0}
} -result 1

test sequencer-bug-ramp-double {two lines a step is caught} -constraints icarus -body {
    set figures [sequencer_test::planted_bench sequencer_ramp_double]
    expr {[sequencer_test::figure $figures ramp_errors] > 0}
} -result 1

test sequencer-bug-eq-long {EQ one cycle too long is caught} -constraints icarus -body {
    set figures [sequencer_test::planted_bench sequencer_eq_long]
    expr {[sequencer_test::figure $figures eq_width_errors] > 0}
} -result 1

test sequencer-bug-wwl-short {a WWL pulse one cycle short is caught} -constraints icarus -body {
    set figures [sequencer_test::planted_bench sequencer_wwl_short]
    expr {[sequencer_test::figure $figures write_timing_errors] > 0}
} -result 1

test sequencer-bug-priority-swapped {a conversion taken ahead of a write is caught} -constraints icarus -body {
    set figures [sequencer_test::planted_bench sequencer_priority_swapped]
    expr {[sequencer_test::figure $figures priority_errors] > 0}
} -result 1

test sequencer-bench-missing {a testbench run on a missing source fails} -constraints icarus -body {
    sequencer_test::bench 16 [file join [tcltest::temporaryDirectory] no_such_sequencer.v]
} -returnCodes error -match glob -result *

# ============================================================================
# d_cosim model
# ============================================================================

# d_cosim takes the ports in the headers' order, which the deck and the
# datasheet give as the declaration order of the source.
test sequencer-model-inputs {input nodes of both models in declaration order} -constraints cosim -body {
    sequencer_test::build_model
    list [sequencer_test::model_ports 16 inputs] [sequencer_test::model_ports 4 inputs]
} -result {{clock 0 reset 0 enable 0 write_start 0 convert_start 0 read_start 0 row 3 DOUT 0 weights 15 vector 15} {clock 0 reset 0 enable 0 write_start 0 convert_start 0 read_start 0 row 1 DOUT 0 weights 3 vector 3}}

test sequencer-model-outputs {output nodes of both models in declaration order} -constraints cosim -body {
    sequencer_test::build_model
    list [sequencer_test::model_ports 16 outputs] [sequencer_test::model_ports 4 outputs]
} -result {{busy 0 done 0 count 4 over 0 stored 0 PED 0 HALF 0 WE 0 DIN 0 EQ 0 CLK 0 RWL 15 RWLR 15 WWL 15} {busy 0 done 0 count 2 over 0 stored 0 PED 0 HALF 0 WE 0 DIN 0 EQ 0 CLK 0 RWL 3 RWLR 3 WWL 3}}

test sequencer-cosim {two conversions and a read-back through the bridges} -constraints cosim -body {
    set figures [sequencer_test::clean_cosim $sequencer_test::deck]
    list [sequencer_test::pick $figures count_a count_b stored ramp_line] \
        [sequencer_test::cosim_misses $figures]
} -result {{count_a 1 count_b 16 stored 1 ramp_line 0} {}}

# Hand calculation: the request at 950.2 ns is taken at the clock edge of
# 950.5 ns, the first EQ follows one edge later and the conversion of 16
# ends 16 steps of 42 cycles and 40 cycles after it, at 1663.5 ns; every
# edge reaches the analog side through 30 ps of bridges and model delay.
test sequencer-cosim-timing {PED, first EQ and end of a conversion against the hand calculation} -constraints cosim -body {
    set figures [sequencer_test::clean_cosim $sequencer_test::deck]
    set result {}
    foreach {name hand} {ped_ns 200.53 first_eq_ns 500.53 done_b_ns 1663.53} {
        lappend result $name [expr {abs([sequencer_test::figure $figures $name] - $hand) < 0.05}]
    }
    set result
} -result {ped_ns 1 first_eq_ns 1 done_b_ns 1}

test sequencer-cosim-count-reversed {a reversed count bus reads 1 as 16} -constraints cosim -body {
    sequencer_test::planted_cosim cosim_count_reversed
} -result {count_a count_b}

test sequencer-cosim-vector-reversed {a reversed vector bus is caught} -constraints cosim -body {
    sequencer_test::planted_cosim cosim_vector_reversed
} -result {count_a ramp_lines}

test sequencer-cosim-weights-reversed {a reversed weight bus is caught} -constraints cosim -body {
    sequencer_test::planted_cosim cosim_weights_reversed
} -result {count_a word_a ramp_lines stored}

test sequencer-cosim-row-reversed {a reversed row bus is caught} -constraints cosim -body {
    sequencer_test::planted_cosim cosim_row_reversed
} -result {stored}

test sequencer-cosim-rwl-reversed {a reversed RWL bus is caught} -constraints cosim -body {
    sequencer_test::planted_cosim cosim_rwl_reversed
} -result {count_a ramp_lines stored}

test sequencer-cosim-rwlr-reversed {a reversed RWLR bus is caught} -constraints cosim -body {
    sequencer_test::planted_cosim cosim_rwlr_reversed
} -result {ramp_line}

test sequencer-cosim-wwl-reversed {a reversed WWL bus is caught} -constraints cosim -body {
    sequencer_test::planted_cosim cosim_wwl_reversed
} -result {count_a word_a ramp_lines stored}

test sequencer-cosim-half-unit {a comparator threshold below zero is caught} -constraints cosim -body {
    sequencer_test::planted_cosim cosim_half_unit_below
} -result {count_a over_b}

# With no edge at all, the deck's times are not measured and the figure
# reader refuses the empty values.
test sequencer-cosim-threshold {a bridge threshold above the supply is caught} -constraints cosim -body {
    sequencer_test::planted_cosim cosim_threshold_above
} -returnCodes error -result {unparsed line: ped_ns =  first_eq_ns =  done_b_ns =}

test sequencer-cosim-trim {the 4-row model through the bridges} -constraints cosim -body {
    set figures [sequencer_test::clean_cosim $sequencer_test::trim_deck]
    list [sequencer_test::pick $figures count_a count_b stored ramp_line] \
        [sequencer_test::cosim_misses $figures 4]
} -result {{count_a 1 count_b 4 stored 1 ramp_line 0} {}}

# Hand calculation as for 16 rows: the request of 750.2 ns is taken at
# 750.5 ns and the conversion of 4 ends 1 + 4 x 42 + 40 cycles later.
test sequencer-cosim-trim-timing {4-row times against the hand calculation} -constraints cosim -body {
    set figures [sequencer_test::clean_cosim $sequencer_test::trim_deck]
    set result {}
    foreach {name hand} {ped_ns 100.53 first_eq_ns 400.53 done_b_ns 959.53} {
        lappend result $name [expr {abs([sequencer_test::figure $figures $name] - $hand) < 0.05}]
    }
    set result
} -result {ped_ns 1 first_eq_ns 1 done_b_ns 1}

test sequencer-cosim-trim-count-reversed {a reversed 4-row count bus reads 1 as 4} -constraints cosim -body {
    sequencer_test::planted_cosim cosim_trim_count_reversed 4
} -result {count_a count_b}

test sequencer-cosim-trim-weights-reversed {a reversed 4-row weight bus is caught} -constraints cosim -body {
    sequencer_test::planted_cosim cosim_trim_weights_reversed 4
} -result {count_a word_a ramp_lines stored}

test sequencer-cosim-missing-model {the deck without its model fails} -constraints cosim -body {
    set work [sequencer_test::folder no_model]
    set channel [open $sequencer_test::deck r]
    set text [read $channel]
    close $channel
    file copy [file join [file dirname $sequencer_test::deck] sequencer_figures.inc] $work
    set copy [file join $work sequencer_cosim.sp]
    set channel [open $copy w]
    puts -nonewline $channel [string map {build/cosim/rows16/ build/cosim/nomodel/} $text]
    close $channel
    sequencer_test::cosim $copy
} -returnCodes error -result {d_cosim model not loaded}

file delete -force [file join [tcltest::temporaryDirectory] sequencer]
cleanupTests
