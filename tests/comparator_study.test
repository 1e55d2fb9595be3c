# ----------------------------------------------------------------------------
# comparator_study.test    Comparator-study decks, measurements and statistics
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

namespace eval compstudytest {
    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable folder [file join $root bench study]
    variable cases [file join $tests cases]
    variable generator [file join $folder comparator_study.tcl]
    variable statistics [file join $folder comparator_stats.tcl]
}

source $compstudytest::generator
source $compstudytest::statistics

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# ============================================================================
# Helpers
# ============================================================================

proc compstudytest::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc compstudytest::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# device lines of one subcircuit, blanks squeezed, sorted
proc compstudytest::devices {text name} {
    set all [split $text \n]
    set first [lsearch -glob $all ".subckt $name *"]
    set last [lsearch -exact $all ".ends $name"]
    if {$first < 0 || $last < $first} {
        error "no subcircuit $name"
    }
    set lines {}
    foreach line [lrange $all [expr {$first + 1}] [expr {$last - 1}]] {
        if {$line ne "" && ![string match {\**} $line]} {
            lappend lines [join $line " "]
        }
    }
    return [lsort $lines]
}

proc compstudytest::candidates {} {
    variable folder
    return [read_file [file join $folder comparator_candidates.inc]]
}

proc compstudytest::count {lines pattern} {
    llength [lsearch -all -regexp $lines $pattern]
}

# Runs a deck in its own folder and returns the exit status and figures.
proc compstudytest::run {name text} {
    set work [file join [tcltest::temporaryDirectory] comparator_study $name]
    file delete -force $work
    file mkdir $work
    write_file [file join $work run.sp] $text
    set here [pwd]
    cd $work
    try {
        set failed [catch {exec ngspice -b run.sp >& run.log}]
    } finally {
        cd $here
    }
    set log [read_file [file join $work run.log]]
    set failed [expr {$failed || [regexp -line {^Error} $log]}]
    set figures [dict create]
    foreach {line key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $log] {
        dict set figures $key $value
    }
    return [list $failed $figures]
}

proc compstudytest::near {expected actual tolerance} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}

# A preamplifier of set gain whose output difference lags its input
# through an RC of 5 ns, around 0.3 V.
proc compstudytest::preamplifier {gain} {
    set text ".subckt standin INP INN CLK PED DOUT VDD VSS\n"
    append text "Bdiff DIFF VSS V = $gain * (v(INP) - v(INN))\n"
    append text "Rlag DIFF OUT 5k\n"
    append text "Clag OUT VSS 1p\n"
    append text "Bp PREP VSS V = 0.3 + v(OUT) / 2\n"
    append text "Bn PREN VSS V = 0.3 - v(OUT) / 2\n"
    append text ".ends standin\n"
    return $text
}

# The column measurement on ideal sources: the margin steps to final mV
# at 5.05 ns, on VM for a positive sign and on VR for a negative one.
proc compstudytest::column {name sign final level {gain 8}} {
    set step "DC ${final}m PWL(0 0 5.05n 0 5.06n ${final}m 85.05n ${final}m)"
    set lines [list "column measurement on ideal sources, $name"]
    if {$sign > 0} {
        lappend lines "VVM VM 0 $step" "VVR VR 0 0"
    } else {
        lappend lines "VVM VM 0 0" "VVR VR 0 $step"
    }
    lappend lines "Vclk CLK 0 0" "Vped PED 0 1.2" "Vdd VDD 0 1.2"
    lappend lines [preamplifier $gain]
    lappend lines "xcomp VM VR CLK PED DOUT VDD 0 standin"
    lappend lines ".csparam eq_mid = 5.05n" ".csparam tstop = 85.05n"
    set text "[join $lines \n]\n[compstudy::column_measure $sign $level 1]"
    return [run $name $text]
}

# referred output of the RC stand-in after a step: final (1 - exp(-t / tau))
proc compstudytest::lag {final level} {
    expr {5.0 * log($final / ($final - $level))}
}

# A clocked comparator with PED and set delays. The sign of INP - INN is
# taken in the first 0.2 ns after the rising clock edge and held; DOUT
# follows through an RC. The supply draws 10 uA while PED is high and
# 20 uA more while CLK is high. QL is there for the deck's nodeset.
proc compstudytest::clocked {} {
    set text ".subckt sense_comparator INP INN CLK PED DOUT VDD VSS\n"
    append text "Rdelay CLK CLKD 1k\n"
    append text "Cdelay CLKD VSS 0.2p\n"
    append text "Bwindow WINDOW VSS V = 0.25 * (1 + tanh((v(CLK) - 0.5 * v(VDD)) / 0.02))\n"
    append text "+ * (1 - tanh((v(CLKD) - 0.5 * v(VDD)) / 0.02))\n"
    append text "Bsign SIGN VSS V = 0.5 * v(VDD) * (1 + tanh(1000 * v(INP, INN) / 0.01))\n"
    append text "Bsample HOLD VSS I = (v(HOLD) - v(SIGN)) * v(WINDOW) * 1e-2\n"
    append text "Chold HOLD VSS 50f\n"
    append text "Bout DOUT VSS I = (v(DOUT) - v(HOLD)) * 0.693e-12\n"
    append text "+ / (1e-9 * (fall_ns + (rise_ns - fall_ns) * 0.5 * (1 + tanh((v(HOLD) - v(DOUT)) / 0.01))))\n"
    append text "Cout DOUT VSS 1p\n"
    append text "Bsupply VDD VSS I = 10u * 0.5 * (1 + tanh((v(PED) - 0.6) / 0.02))\n"
    append text "+ + 20u * 0.5 * (1 + tanh((v(CLK) - 0.6) / 0.02))\n"
    append text "Rql QL VSS 1k\n"
    append text ".ends sense_comparator\n"
    return $text
}

# The committed delay deck of revision 5 on stand-ins for the read-out,
# the kit devices and the comparator.
proc compstudytest::delay {name rise fall} {
    variable folder
    variable cases
    set text [read_file [file join $folder comparator_delay_rev5.sp]]
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    set body [regsub -all -line {^\.include\s+(\S+)\s*$} $body \
        ".include \"[file join $folder {\1}]\""]
    set lines [list "delay deck on stand-ins, $name" \
        ".param vdd=1.2 err_mid_pct=0 err_full_pct=0 rise_ns=$rise fall_ns=$fall"]
    foreach file {readout_standin nmos_standin rppd_standin cascode_standin load_pair_standin} {
        lappend lines ".include \"[file join $cases $file.spice]\""
    }
    lappend lines [clocked]
    return [run $name "[join $lines \n]\n$body"]
}

# sample folders of one bench and corner, each run log with its lines
proc compstudytest::samples {name bench corner logs} {
    set base [file join [tcltest::temporaryDirectory] comparator_study stats $name]
    file delete -force $base
    set index 0
    foreach log $logs {
        incr index
        set path [file join $base spec $bench ${corner}_sample_$index]
        file mkdir $path
        write_file [file join $path run.log] "[join $log \n]\n"
    }
    file mkdir [file join $base spec $bench $corner]
    write_file [file join $base spec $bench $corner run.log] "offset_mv = 9.9\n"
    return $base
}

# three samples one sigma apart about a mean
proc compstudytest::spread {name centre} {
    set logs {}
    foreach offset {-1 0 1} {
        lappend logs [list "offset_mv = [expr {$centre + 0.1 * $offset}]" "vcm_v = 0.2"]
    }
    return [samples $name comparator_offset_rev5 ss_hot $logs]
}

# ============================================================================
# Committed decks
# ============================================================================

test decks-current {committed decks equal the generator's output} -body {
    set out [file join [tcltest::temporaryDirectory] comparator_study generated]
    file delete -force $out
    file mkdir $out
    exec tclsh $compstudytest::generator $out
    set differ {}
    foreach path [lsort [glob -directory $out *]] {
        set name [file tail $path]
        set committed [file join $compstudytest::folder $name]
        if {![file exists $committed]
            || [compstudytest::read_file $path] ne [compstudytest::read_file $committed]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test decks-levels {column decks carry the decision study's strobe levels} -body {
    lmap name {comparator_column_rev5_16_15_to_16_16 comparator_column_rev4_0_0_to_1_0} {
        set text [compstudytest::read_file [file join $compstudytest::folder $name.sp]]
        regexp -line {^echo "strobe_level_mv = (\S+)"$} $text -> level
        set level
    }
} -result {3.684 2.925}

test decks-clock-low {column decks hold CLK low and carry no 0.5 pF load} -body {
    set column [compstudytest::read_file [file join $compstudytest::folder comparator_column.inc]]
    set deck [compstudytest::read_file [file join $compstudytest::folder comparator_column_rev5_0_0_to_1_0.sp]]
    list [regexp -line {^C(vm|vr)\s} $column] [regexp -line {^Vclk\s+CLK 0 0$} $deck] \
        [regexp -line {^xcomp VM VR CLK PED DOUT VDD 0 sense_comparator$} $deck]
} -result {0 1 1}

test decks-final-state {a switched word line holds its final state for the operating point} -body {
    set deck [compstudytest::read_file [file join $compstudytest::folder comparator_column_rev5_0_0_to_1_0.sp]]
    regexp -line {^Vrwl0 .*$} $deck line
    set line
} -result {Vrwl0    RWL0   0 DC {vsupply} PWL(0 0 {tclock} 0 {tclock + tedge} {vsupply})}

test column-other-devices {the column's devices are the decision study's less the two loads} -body {
    set ours [compstudytest::read_file [file join $compstudytest::folder comparator_column.inc]]
    set theirs [compstudytest::read_file [file join $compstudytest::folder decision_column.inc]]
    set a [lsearch -all -inline -not -regexp [split $ours \n] {^\*|^$}]
    set b [lsearch -all -inline -not -regexp [split $theirs \n] {^\*|^$|^C(vm|vr)\s}]
    expr {$a eq $b}
} -result 1

test column-missing-load {a decision column without its loads stops the writer} -setup {
    set work [file join [tcltest::temporaryDirectory] comparator_study noload]
    file delete -force $work
    file mkdir $work
    set text [compstudytest::read_file [file join $compstudytest::folder decision_column.inc]]
    regsub -line {^Cvr .*$} $text "" text
    compstudytest::write_file [file join $work decision_column.inc] $text
    set saved $study::folder
    set study::folder $work
    set compstudy::folder $work
} -body {
    compstudy::column_file
} -cleanup {
    set study::folder $saved
    set compstudy::folder $compstudytest::folder
} -returnCodes error -result {decision_column.inc: expected the loads Cvm and Cvr, found 1}

# ============================================================================
# Candidates
# ============================================================================

test candidate-load5 {fifth load island is the only change from the cell} -body {
    set cell [compstudytest::devices [compstudytest::read_file \
        [file join $compstudytest::root netlist sense_comparator.spice]] sense_comparator]
    set copy [compstudytest::devices [compstudytest::candidates] rev5_load5]
    set added {}
    foreach line $copy {
        if {$line ni $cell} {
            lappend added [lindex $line 0]
        }
    }
    set lost {}
    foreach line $cell {
        if {$line ni $copy} {
            lappend lost $line
        }
    }
    list $added $lost
} -result {{XNA5 XNB5} {}}

test candidate-load5-twice {a cell that already has a fifth island stops the writer} -body {
    set blocks [compstudy::load5_blocks [compstudy::rev5_blocks]]
    compstudy::load5_blocks $blocks
} -returnCodes error -result {netlist/sense_comparator.spice: already has a fifth load island}

test candidate-rev4 {revision 4: pair, tail, loads, segments and neutralisation} -body {
    set lines [compstudytest::devices [compstudytest::candidates] rev4]
    list [compstudytest::count $lines {^XP[AB]\d+ \S+ IN[PN] SP VDD sg13_lv_pmos w=16u l=1u }] \
        [compstudytest::count $lines {^XPT\d+ }] \
        [compstudytest::count $lines {^XN[AB]\d+ PRE[NP] NB }] \
        [compstudytest::count $lines {^XR[AB]\d+ .* rppd w=2u l=50u$}] \
        [compstudytest::count $lines {^XQA\d+ PREP INP PREP VDD sg13_lv_pmos w=16u l=1u }] \
        [compstudytest::count $lines {^XQB\d+ PREN INN PREN VDD sg13_lv_pmos w=16u l=1u }] \
        [compstudytest::count $lines {cap_cmim}] \
        [compstudytest::count $lines {^X[AB]\d+ [PQ] PRE[PN] S }]
} -result {24 12 6 6 6 6 0 4}

test candidate-strongarm {StrongARM: eight islands a side on the inputs, keeper, MIM across} -body {
    set lines [compstudytest::devices [compstudytest::candidates] strongarm]
    list [compstudytest::count $lines {^XA\d+ P INP S VDD sg13_lv_pmos w=16u l=0.55u }] \
        [compstudytest::count $lines {^XB\d+ Q INN S VDD sg13_lv_pmos w=16u l=0.55u }] \
        [compstudytest::count $lines {^XK S VSS VDD VDD }] \
        [lsearch -all -inline -regexp $lines {cap_cmim}] \
        [compstudytest::count $lines {PRE[NP]|PED}]
} -result {8 8 1 {{XCA INP Q cap_cmim w=5.5u l=5.5u} {XCB INN P cap_cmim w=5.5u l=5.5u}} 0}

test candidate-pair {only the preamplifier pair keeps its mismatch} -body {
    set lines [compstudytest::devices [compstudytest::candidates] rev5_pair]
    set without {}
    foreach line $lines {
        if {![regexp {^XP[AB]\d+ } $line] && ![string match "* mm_ok=0" $line]} {
            lappend without $line
        }
    }
    list [compstudytest::count $lines {^XP[AB]\d+ .*mm_ok}] \
        [compstudytest::count $lines {^XP[AB]\d+ }] $without
} -result {0 24 {}}

test pair-hand-terms {hand terms of the kit's PMOS mismatch, 12 islands of 16 um by 1 um} -body {
    set deck [compstudytest::read_file [file join $compstudytest::folder comparator_pair_rev5.sp]]
    regexp -line {^\.csparam vt_term_mv\s+= (\S+)$} $deck -> threshold
    regexp -line {^\.csparam beta_term_pct\s+= (\S+)$} $deck -> factor
    # sqrt(2) 2.2 / sqrt(192) and sqrt(2 / 12) sqrt(0.0825^2 + 0.025^2 + 0.2^2)
    list $threshold $factor
} -result {0.22454 0.08891}

test point-index {printed common modes fall on sweep points} -body {
    lmap vcm {0.05 0.40 0.81} {list [compstudy::point_index $vcm] [compstudy::point_name $vcm]}
} -result {{0 vcm050} {35 vcm400} {76 vcm810}}

# Runs the offset copier on a bench of the given text in a scratch tree,
# with a measurement include holding the given text, and returns the
# copies' names and texts.
proc compstudytest::offset_copies {name bench include} {
    set work [file join [tcltest::temporaryDirectory] comparator_study copies $name]
    file delete -force $work
    file mkdir [file join $work bench study]
    write_file [file join $work bench comparator.sp] $bench
    write_file [file join $work bench comparator_measure.inc] $include
    set saved [list $compstudy::root $compstudy::folder]
    set compstudy::root $work
    set compstudy::folder [file join $work bench study]
    try {
        set names [compstudy::offset_decks]
    } finally {
        lassign $saved compstudy::root compstudy::folder
    }
    set result {}
    foreach deck $names {
        lappend result $deck [read_file [file join $work bench study $deck.sp]]
    }
    return $result
}

proc compstudytest::bisection_bench {} {
    set text "* [string repeat - 76]\n"
    append text "* comparator.sp    Comparator offset by bisection\n"
    append text "* [string repeat - 76]\n\n"
    append text "xdut INP INN CLK VDD DOUT VDD 0 sense_comparator\n"
    append text ".include comparator_measure.inc\n\n.end\n"
    return $text
}

test offset-not-ready {a bench without a bisection gets no copies} -body {
    compstudytest::offset_copies ramp [compstudytest::bisection_bench] "* ramp\n"
} -result {}

test offset-copies {each copy swaps the instance and reaches the include one folder up} -body {
    set copies [compstudytest::offset_copies ready [compstudytest::bisection_bench] \
        ".control\nalterparam diff = 0\n.endc\n"]
    set result [list [dict keys $copies]]
    foreach deck {comparator_offset_rev5 comparator_offset_rev4} {
        set text [dict get $copies $deck]
        lappend result [regexp -all -line -inline {^(?:xdut .*|\.include .*|\* comparator\S*\.sp .*)$} $text]
    }
    set result
} -result {{comparator_offset_rev5 comparator_offset_rev5_load5 comparator_offset_rev4\
comparator_offset_strongarm comparator_offset_rev5_pair}\
{{* comparator_offset_rev5.sp    Study copy of comparator.sp with sense_comparator}\
{xdut INP INN CLK VDD DOUT VDD 0 sense_comparator} {.include ../comparator_measure.inc}}\
{{* comparator_offset_rev4.sp    Study copy of comparator.sp with rev4}\
{.include comparator_candidates.inc} {xdut INP INN CLK VDD DOUT VDD 0 rev4}\
{.include ../comparator_measure.inc}}}

test offset-two-instances {a bench with two comparators stops the copier} -body {
    set bench [string map [list ".include" "xtwo A B C D E F 0 sense_comparator\n.include"] \
        [compstudytest::bisection_bench]]
    compstudytest::offset_copies two $bench ".control\nalterparam diff = 0\n.endc\n"
} -returnCodes error -result {bench/comparator.sp: expected one instance of sense_comparator, found 2}

# ============================================================================
# Column measurement
# ============================================================================

test column-referred-lag {referred output crosses one RC lag after VM - VR} -constraints ngspice -body {
    lassign [compstudytest::column lag 1 5 3.0] failed figures
    list $failed [compstudytest::near 8 [dict get $figures gain_final] 1e-6] \
        [compstudytest::near 0.006 [dict get $figures t_strobe_ns] 0.01] \
        [compstudytest::near [compstudytest::lag 5 3.0] [dict get $figures t_referred_ns] 0.05]
} -result {0 1 1 1}

test column-referred-negative {reference side ahead, same lag} -constraints ngspice -body {
    lassign [compstudytest::column negative -1 5 3.0] failed figures
    list $failed [compstudytest::near 8 [dict get $figures gain_final] 1e-6] \
        [compstudytest::near [compstudytest::lag 5 3.0] [dict get $figures t_referred_ns] 0.05]
} -result {0 1 1}

test column-gain-divides {a gain of 3 refers the output by the same lag} -constraints ngspice -body {
    lassign [compstudytest::column gain3 1 5 3.0 3] failed figures
    list $failed [compstudytest::near 3 [dict get $figures gain_final] 1e-6] \
        [compstudytest::near [compstudytest::lag 5 3.0] [dict get $figures t_referred_ns] 0.05]
} -result {0 1 1}

test column-short {a final margin under the level prints no time} -constraints ngspice -body {
    lassign [compstudytest::column short 1 2.99 3.0] failed figures
    list $failed [dict get $figures strobe_reached] [dict get $figures referred_reached] \
        [dict exists $figures t_referred_ns] [dict exists $figures referred_lag_ns]
} -result {0 0 0 0 0}

test column-past {a final margin just over the level is timed} -constraints ngspice -body {
    lassign [compstudytest::column past 1 3.1 3.0] failed figures
    list $failed [dict get $figures referred_reached] \
        [compstudytest::near [compstudytest::lag 3.1 3.0] [dict get $figures t_referred_ns] 0.2]
} -result {0 1 1}

test column-wrong-sign {a margin of the wrong sign prints no time} -constraints ngspice -body {
    lassign [compstudytest::column wrong -1 -5 3.0] failed figures
    list [dict get $figures sign_reached] [dict get $figures referred_reached] \
        [dict exists $figures t_strobe_ns]
} -result {0 0 0}

# ============================================================================
# Delay and supply current
# ============================================================================

test delay-fall-slower {falling edge slower, worst is the fall} -constraints ngspice -body {
    lassign [compstudytest::delay fall-slower 2 3] failed figures
    list $failed [compstudytest::near 2 [dict get $figures clk_dout_rise_ns] 0.1] \
        [compstudytest::near 3 [dict get $figures clk_dout_ns] 0.1] \
        [compstudytest::near 0.32 [dict get $figures vcm_v] 1e-3]
} -result {0 1 1 1}

test delay-rise-slower {rising edge slower, worst is the rise} -constraints ngspice -body {
    lassign [compstudytest::delay rise-slower 3 2] failed figures
    list $failed [compstudytest::near 2 [dict get $figures clk_dout_fall_ns] 0.1] \
        [compstudytest::near 3 [dict get $figures clk_dout_ns] 0.1]
} -result {0 1 1}

test delay-supply {static, per phase, mean and energy of the stand-in's supply} -constraints ngspice -body {
    lassign [compstudytest::delay supply 2 3] failed figures
    set expected {
        idd_static_ped_high_ua 10   idd_static_ped_low_ua 0
        idd_evaluate_ped_high_ua 30 idd_reset_ped_high_ua 10
        idd_mean_ped_high_ua 20     e_step_ped_high_pj 0.96
        idd_evaluate_ped_low_ua 20  idd_reset_ped_low_ua 0
        idd_mean_ped_low_ua 10      e_step_ped_low_pj 0.48
    }
    set wrong {}
    dict for {key value} $expected {
        if {![compstudytest::near $value [dict get $figures $key] [expr {0.1 + 0.01 * $value}]]} {
            lappend wrong $key
        }
    }
    list $failed $wrong
} -result {0 {}}

test delay-no-comparator {no comparator, run fails and prints no delay} -constraints ngspice -body {
    set text [compstudytest::read_file [file join $compstudytest::folder comparator_delay_rev5.sp]]
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    set body [regsub -all -line {^\.include\s+(\S+)\s*$} $body \
        ".include \"[file join $compstudytest::folder {\1}]\""]
    set lines [list "delay deck without comparator" ".param vdd=1.2 err_mid_pct=0 err_full_pct=0"]
    foreach file {readout_standin nmos_standin rppd_standin cascode_standin load_pair_standin} {
        lappend lines ".include \"[file join $compstudytest::cases $file.spice]\""
    }
    lassign [compstudytest::run delay-none "[join $lines \n]\n$body"] failed figures
    list $failed [dict exists $figures clk_dout_ns]
} -result {1 0}

# ============================================================================
# Sample statistics
# ============================================================================

test stats-row {count, mean, sigma and bounds of three samples} -body {
    set base [compstudytest::spread row 0.2]
    lrange [split [comparator_stats::report $base offset_mv] \n] 1 end
} -result [list [format "%-28s %-10s %-16s %3d %6d %8s %8s %8s %8s %8s %8s %3s" \
    comparator_offset_rev5 ss_hot offset_mv 3 0 0.200 0.100 -0.100 0.500 0.100 0.300 1]]

test stats-high-past {upper bound 0.001 mV past 1.5 mV misses} -body {
    set base [compstudytest::spread high 1.201]
    lindex [comparator_stats::report $base offset_mv] end
} -result 0

test stats-high-inside {upper bound 0.001 mV inside 1.5 mV meets} -body {
    set base [compstudytest::spread inside 1.199]
    lindex [comparator_stats::report $base offset_mv] end
} -result 1

test stats-low-past {lower bound 0.001 mV past -1.5 mV misses} -body {
    set base [compstudytest::spread low -1.201]
    lindex [comparator_stats::report $base offset_mv] end
} -result 0

test stats-order {least and greatest whatever the sample order} -body {
    set first [compstudytest::samples order1 b ss_hot {{"offset_mv = 0.5"} {"offset_mv = -0.3"}}]
    set second [compstudytest::samples order2 b ss_hot {{"offset_mv = -0.3"} {"offset_mv = 0.5"}}]
    lmap base [list $first $second] {lrange [lindex [split [comparator_stats::report $base offset_mv] \n] 1] 9 10}
} -result {{-0.300 0.500} {-0.300 0.500}}

test stats-failed-run {a sample without the figure is counted and left out} -body {
    set base [compstudytest::samples failed b tt {{"offset_mv = 0.1"} {"vcm_v = 0.4"} {"offset_mv = 0.3"}}]
    lrange [lindex [split [comparator_stats::report $base offset_mv] \n] 1] 3 6
} -result {2 1 0.200 0.141}

test stats-garbled {a figure that is not a number stops the report} -body {
    set base [compstudytest::samples garbled b tt {{"offset_mv = 0.1"} {"offset_mv = 0.1x"}}]
    comparator_stats::report $base offset_mv
} -returnCodes error -match glob -result {*offset_mv is not a number: 0.1x}

test stats-twice {a figure printed twice stops the report} -body {
    set base [compstudytest::samples twice b tt {{"offset_mv = 0.1" "offset_mv = 0.2"} {"offset_mv = 0.1"}}]
    comparator_stats::report $base offset_mv
} -returnCodes error -match glob -result {*offset_mv is printed twice}

test stats-one-sample {one sample gives no sigma} -body {
    set base [compstudytest::samples one b tt {{"offset_mv = 0.1"}}]
    comparator_stats::report $base offset_mv
} -returnCodes error -result {a sigma needs two samples or more, not 1}

test stats-no-samples {a nominal run alone stops the report} -body {
    set base [compstudytest::samples none b tt {}]
    comparator_stats::report $base offset_mv
} -returnCodes error -match glob -result {no mismatch samples in *}

test stats-missing-folder {a folder without spec stops the report} -body {
    comparator_stats::report [file join [tcltest::temporaryDirectory] absent] offset_mv
} -returnCodes error -match glob -result {no folder *}

cleanupTests
