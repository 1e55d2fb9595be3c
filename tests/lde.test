# ----------------------------------------------------------------------------
# lde.test    Layout-dependent-effect check on drawn cases
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

namespace eval lde_test {
    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable script [file join $root tools lde_check.tcl]
    variable cases [file join $tests cases]
    variable groups [file join $cases lde_groups.tcl]
    variable scratch [file join [temporaryDirectory] lde]
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}
file delete -force $lde_test::scratch
file mkdir $lde_test::scratch

# Runs a copy of the check on one layout and returns its exit status and
# its output lines, stderr included.
proc lde_test::run {script groups layout} {
    variable scratch
    set work [file join $scratch work [file rootname [file tail $layout]]]
    set status 0
    if {[catch {exec [info nameofexecutable] $script -groups $groups -work $work $layout 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "check did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [split [string trim $output] \n]]
}

# Exit status with the violation lines and the count of one case. A run
# that stops keeps all of its output.
proc lde_test::verdict {name} {
    variable script
    variable groups
    variable cases
    lassign [run $script $groups [file join $cases $name.mag]] status lines
    if {$status != 0} {
        return [list $status $lines]
    }
    return [list $status [lmap line $lines {
        if {![regexp {^violation} $line]} continue
        set line
    }]]
}

# Table rows of a run as role, SA, SB, dummies, spacing and well columns.
proc lde_test::rows {lines} {
    set result {}
    foreach line $lines {
        if {[regexp {^(\S+)\s+([A-Z])\s+(\([^)]*\))\s+(.*)$} $line -> group role gate values]} {
            lassign $values w l sa sb dummies before after left right bottom top
            lappend result [list $role $gate $sa $sb $dummies $before $after $left $right $bottom $top]
        }
    }
    return $result
}

# Resistor lines of a run as role, body corner, W, L, dummies and spacing.
proc lde_test::segments {lines} {
    set result {}
    foreach line $lines {
        if {[regexp {^\S+\s+([A-Z])\s+(\([^)]*\))\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line \
                -> role body w l dummies before after]} {
            lappend result [list $role $body $w $l $dummies $before $after]
        }
    }
    return $result
}

# A copy of the check whose limits file is changed by a script, which gets
# the file's text and returns the new text. Returns the copied check.
proc lde_test::bare_copy {name edit} {
    variable scratch
    variable root
    set bare [file join $scratch $name]
    file delete -force $bare
    file mkdir [file join $bare tools] [file join $bare signoff]
    foreach file {lde_check.tcl magfile.tcl} {
        file copy [file join $root tools $file] [file join $bare tools]
    }
    set channel [open [file join $root signoff lde_limits.tcl] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $bare signoff lde_limits.tcl] w]
    puts -nonewline $channel [apply [list text $edit] $text]
    close $channel
    return [file join $bare tools lde_check.tcl]
}

# Runs a generator script with Magic in a folder of the test's own.
proc lde_test::generate {script} {
    variable scratch
    variable magicrc
    set folder [file join $scratch [file rootname [file tail $script]]]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null >& magic.out
    } finally {
        cd $here
    }
    return $folder
}

# ============================================================================
# Clean row
# ============================================================================

test row-clean {D A B D at SA = SB = 0.400 um, 0.420 um apart, well 3.000 um all round, passes} -body {
    lde_test::verdict lde_clean
} -result {0 {{violations = 0}}}

test row-clean-table {clean row measured as drawn} -body {
    lassign [lde_test::run $lde_test::script $lde_test::groups [file join $lde_test::cases lde_clean.mag]] status lines
    lde_test::rows $lines
} -result {{A {(2.120, 0.000)} 0.400 0.400 1/1 0.420 0.420 3.000 4.720 3.000 3.000} {B {(3.840, 0.000)} 0.400 0.400 1/1 0.420 0.420 4.720 3.000 3.000 3.000}}

# ============================================================================
# Well edge
# ============================================================================

test well-left {well edge 2.995 um left of gate A} -body {
    lde_test::verdict lde_well_left
} -result {0 {{violation: group g role A at (2.120, 0.000): n-well edge 2.995 um from the gate on the left, at least 3.000 um} {violations = 1}}}

test well-right {well edge 2.995 um right of gate B} -body {
    lde_test::verdict lde_well_right
} -result {0 {{violation: group g role B at (3.840, 0.000): n-well edge 2.995 um from the gate on the right, at least 3.000 um} {violations = 1}}}

test well-top {well edge 2.995 um above both gates, one line each} -body {
    lde_test::verdict lde_well_top
} -result {0 {{violation: group g role A at (2.120, 0.000): n-well edge 2.995 um from the gate on the top, at least 3.000 um} {violation: group g role B at (3.840, 0.000): n-well edge 2.995 um from the gate on the top, at least 3.000 um} {violations = 2}}}

test well-bottom-first {bottom edge 2.995 um under the left half of gate A, 3.000 um under the rest} -body {
    lde_test::verdict lde_well_bottom_first
} -result {0 {{violation: group g role A at (2.120, 0.000): n-well edge 2.995 um from the gate on the bottom, at least 3.000 um} {violations = 1}}}

test well-bottom-last {bottom edge 2.995 um under the right half of gate A, 3.000 um under the rest} -body {
    lde_test::verdict lde_well_bottom_last
} -result {0 {{violation: group g role A at (2.120, 0.000): n-well edge 2.995 um from the gate on the bottom, at least 3.000 um} {violations = 1}}}

# ============================================================================
# SA and SB
# ============================================================================

# An island with SA off SB also widens the spread of the group.
test sa-over-sb {island A with SA 0.405 um and SB 0.400 um} -body {
    lde_test::verdict lde_sa_over_sb
} -result {0 {{violation: group g role A at (2.125, 0.000): SA 0.405 um and SB 0.400 um differ by 0.005 um} {violation: group g: SA and SB range from 0.400 to 0.405 um} {violations = 2}}}

test sb-over-sa {island A with SA 0.400 um and SB 0.405 um} -body {
    lde_test::verdict lde_sb_over_sa
} -result {0 {{violation: group g role A at (2.120, 0.000): SA 0.400 um and SB 0.405 um differ by 0.005 um} {violation: group g: SA and SB range from 0.400 to 0.405 um} {violations = 2}}}

test spread-first {SA = SB on each island, 0.405 um on A and 0.400 um on B} -body {
    lde_test::verdict lde_spread_first
} -result {0 {{violation: group g: SA and SB range from 0.400 to 0.405 um} {violations = 1}}}

test spread-last {SA = SB on each island, 0.400 um on A and 0.405 um on B} -body {
    lde_test::verdict lde_spread_last
} -result {0 {{violation: group g: SA and SB range from 0.400 to 0.405 um} {violations = 1}}}

# ============================================================================
# Spacing
# ============================================================================

test space-first {0.425 um left of island A, 0.420 um elsewhere} -body {
    lde_test::verdict lde_space_first
} -result {0 {{violation: group g: diffusion spacing beside its islands ranges from 0.420 to 0.425 um} {violations = 1}}}

test space-last {0.425 um right of island B, 0.420 um elsewhere} -body {
    lde_test::verdict lde_space_last
} -result {0 {{violation: group g: diffusion spacing beside its islands ranges from 0.420 to 0.425 um} {violations = 1}}}

# ============================================================================
# Dummies
# ============================================================================

# Without its dummy, the end island also has no diffusion beside it.
test dummy-left {A B D, no dummy at the left end} -body {
    lde_test::verdict lde_dummy_left
} -result {0 {{violation: group g, row at y 0.000 um: 0 dummy islands at the left end, at least 1} {violation: group g role A at (0.400, 0.000): no diffusion before it along its current} {violations = 2}}}

test dummy-right {D A B, no dummy at the right end} -body {
    lde_test::verdict lde_dummy_right
} -result {0 {{violation: group g, row at y 0.000 um: 0 dummy islands at the right end, at least 1} {violation: group g role B at (3.840, 0.000): no diffusion after it along its current} {violations = 2}}}

# ============================================================================
# Labels
# ============================================================================

test label-missing {D A X B D, transistor X in the group's area without labels} -body {
    lde_test::verdict lde_unlabelled
} -result {0 {{violation: transistor sg13_lv_pmos at (3.840, 0.000) in the area of group g has no labels} {violations = 1}}}

test label-no-transistor {D A C B D, island C labelled but without poly} -body {
    lde_test::verdict lde_no_transistor
} -result {0 {{violation: label of group g role C at (4.090, 0.500) has no transistor} {violations = 1}}}

test label-no-role {D A X B D, transistor X with a group label and no role label} -body {
    lde_test::verdict lde_no_role
} -result {0 {{violation: label at (4.090, 0.500) has a group but no role} {violation: transistor sg13_lv_pmos at (3.840, 0.000) in the area of group g has no labels} {violations = 2}}}

test label-lower-role {D A B D, left dummy labelled role d} -body {
    lde_test::verdict lde_role_lower
} -result {0 {{violation: role d at (0.650, 0.500) is not one capital letter} {violation: label at (0.650, 0.500) has a group but no role} {violation: group g, row at y 0.000 um: 0 dummy islands at the left end, at least 1} {violations = 3}}}

# ============================================================================
# Group list
# ============================================================================

test list-lost {list gives group h, whose row has lost every label} -body {
    lde_test::verdict lde_group_lost
} -result {0 {{violation: group h of the list is not in the layout} {violations = 1}}}

test list-short {D A B C D against a list of four members} -body {
    lde_test::verdict lde_group_short
} -result {0 {{violation: group g has 3 members, the list gives 4} {violations = 1}}}

test list-over {D A B C D against a list of two members} -body {
    lde_test::verdict lde_group_over
} -result {0 {{violation: group g has 3 members, the list gives 2} {violations = 1}}}

# ============================================================================
# Runs that must fail
# ============================================================================

test fail-one-member {D A D, a group of one, stops the check} -body {
    lde_test::verdict lde_one_member
} -result {2 {{lde_check: group g has 1 member, two or more are needed}}}

test fail-list-one {list entry of one member stops the check} -body {
    lde_test::verdict lde_list_one
} -match glob -result {2 {{lde_check: group list *: group g of lde_list_one needs a count of 2 or more}}}

test fail-unlisted {cell without an entry in the list stops the check} -body {
    lde_test::verdict lde_unlisted
} -match glob -result {2 {{lde_check: group list * has no entry for cell lde_unlisted}}}

test fail-no-list {missing group list stops the check} -body {
    lde_test::run $lde_test::script [file join $lde_test::scratch absent_groups.tcl] \
        [file join $lde_test::cases lde_clean.mag]
} -match glob -result {2 {{lde_check: no group list at */absent_groups.tcl}}}

test fail-missing {missing layout stops the check} -body {
    lde_test::run $lde_test::script $lde_test::groups [file join $lde_test::scratch lde_absent.mag]
} -match glob -result {2 {{lde_check: magfile: cannot read */lde_absent.mag}}}

test fail-garbled {rect line with three numbers stops the check} -body {
    lde_test::verdict lde_garbled
} -match glob -result {2 {{lde_check: magfile: */lde_garbled.mag:13: garbled rect}}}

test fail-empty {layout with a header only stops the check} -body {
    lde_test::verdict lde_empty
} -match glob -result {2 {{lde_check: magfile: */lde_empty.mag holds no geometry}}}

test fail-unknown-layer {kit layer unknown to the check stops it} -body {
    lde_test::verdict lde_unknown_layer
} -result {2 {{lde_check: layer isodiffres is not known to the check}}}

test fail-no-limits {copy of the check without its limits file stops} -setup {
    set bare [file join $lde_test::scratch bare]
    file delete -force $bare
    file mkdir [file join $bare tools]
    foreach name {lde_check.tcl magfile.tcl} {
        file copy [file join $lde_test::root tools $name] [file join $bare tools]
    }
} -body {
    lde_test::run [file join $bare tools lde_check.tcl] $lde_test::groups \
        [file join $lde_test::cases lde_clean.mag]
} -match glob -result {2 {{lde_check: no limits file at */bare/signoff/lde_limits.tcl}}}

test work-kept {a work folder holding other files keeps them} -setup {
    set work [file join $lde_test::scratch shared_work]
    file delete -force $work
    file mkdir $work
    close [open [file join $work keep.txt] w]
} -body {
    exec [info nameofexecutable] $lde_test::script -groups $lde_test::groups -work $work \
        [file join $lde_test::cases lde_clean.mag]
    file exists [file join $work keep.txt]
} -result 1

# ============================================================================
# NMOS, current along y
# ============================================================================

test nmos-clean {D A B D stacked upwards passes} -body {
    lde_test::verdict lde_nmos_vertical
} -result {0 {{violations = 0}}}

test nmos-table {SA and SB measured along y, no well columns} -body {
    lassign [lde_test::run $lde_test::script $lde_test::groups [file join $lde_test::cases lde_nmos_vertical.mag]] status lines
    lde_test::rows $lines
} -result {{A {(0.000, 2.120)} 0.400 0.400 1/1 0.420 0.420 - - - -} {B {(0.000, 3.840)} 0.400 0.400 1/1 0.420 0.420 - - - -}}

test nmos-sb-over-sa {island B with SB 0.405 um at its top} -body {
    lde_test::verdict lde_nmos_sb_over_sa
} -result {0 {{violation: group g role B at (0.000, 3.840): SA 0.400 um and SB 0.405 um differ by 0.005 um} {violation: group g: SA and SB range from 0.400 to 0.405 um} {violations = 2}}}

test nmos-dummy-top {D A B stacked upwards, no dummy at the top end} -body {
    lde_test::verdict lde_nmos_dummy_top
} -result {0 {{violation: group g, row at x 0.000 um: 0 dummy islands at the top end, at least 1} {violation: group g role B at (0.000, 3.840): no diffusion after it along its current} {violations = 2}}}

# ============================================================================
# Library mirror 1:4
# ============================================================================

# SA from the gate pitch of the table, L 2.000 um and the library's
# island space of 0.420 um, against the SA the check reports.
test mirror-sa {SA of mirror_1to4 matches the drawn pitch} -body {
    set folder [lde_test::generate [file join $lde_test::root cells mirror_1to4.tcl]]
    lassign [lde_test::run $lde_test::script [file join $lde_test::root signoff lde_groups.tcl] \
        [file join $folder build mag mirror_1to4.mag]] status lines
    set rows [lde_test::rows $lines]
    set pitches {}
    set previous ""
    foreach row $rows {
        regexp {^\((\S+),} [lindex $row 1] -> x
        set x [expr {round($x * 1000)}]
        if {$previous ne ""} {
            lappend pitches [expr {$x - $previous}]
        }
        set previous $x
    }
    set expected [lmap pitch [lsort -unique $pitches] {
        format %.3f [expr {($pitch - 2000 - 420) / 2000.0}]
    }]
    list $status [llength $rows] $expected [lsort -unique [lmap row $rows {lindex $row 2}]] \
        [lsort -unique [lmap row $rows {lindex $row 3}]] [lindex $lines end]
} -result {0 10 0.400 0.400 0.400 {violations = 0}}

# ============================================================================
# Resistor rows
# ============================================================================

test res-clean {rppd row D A B D, W 1.000 um, L 4.000 um, 0.500 um apart, passes} -body {
    lde_test::verdict lde_res_clean
} -result {0 {{violations = 0}}}

test res-clean-table {clean resistor row measured as drawn, one line per segment} -body {
    lassign [lde_test::run $lde_test::script $lde_test::groups [file join $lde_test::cases lde_res_clean.mag]] status lines
    lde_test::segments $lines
} -result {{D {(0.000, 0.000)} 1.000 4.000 1/1 - 0.500} {A {(1.500, 0.000)} 1.000 4.000 1/1 0.500 0.500} {B {(3.000, 0.000)} 1.000 4.000 1/1 0.500 0.500} {D {(4.500, 0.000)} 1.000 4.000 1/1 0.500 -}}

# Without its dummy, the end segment also has no poly beside it.
test res-dummy-left {A B D, no dummy segment at the left end} -body {
    lde_test::verdict lde_res_dummy_left
} -result {0 {{violation: group g, row at y 0.000 um: 0 dummy segments at the left end, at least 1} {violation: group g role A at (1.500, 0.000): no poly beside it on the left} {violations = 2}}}

test res-dummy-right {D A B, no dummy segment at the right end} -body {
    lde_test::verdict lde_res_dummy_right
} -result {0 {{violation: group g, row at y 0.000 um: 0 dummy segments at the right end, at least 1} {violation: group g role B at (3.000, 0.000): no poly beside it on the right} {violations = 2}}}

test res-space-first {0.505 um left of segment A, 0.500 um elsewhere} -body {
    lde_test::verdict lde_res_space_first
} -result {0 {{violation: group g: poly spacing beside its segments ranges from 0.500 to 0.505 um} {violations = 1}}}

test res-space-last {0.505 um right of segment B, 0.500 um elsewhere} -body {
    lde_test::verdict lde_res_space_last
} -result {0 {{violation: group g: poly spacing beside its segments ranges from 0.500 to 0.505 um} {violations = 1}}}

test res-length-first {segment A with L 4.005 um} -body {
    lde_test::verdict lde_res_length_first
} -result {0 {{violation: group g: segment L ranges from 4.000 to 4.005 um} {violations = 1}}}

test res-length-last {segment B with L 4.005 um} -body {
    lde_test::verdict lde_res_length_last
} -result {0 {{violation: group g: segment L ranges from 4.000 to 4.005 um} {violations = 1}}}

test res-width-first {segment A with W 1.005 um, spacing kept} -body {
    lde_test::verdict lde_res_width_first
} -result {0 {{violation: group g: segment W ranges from 1.000 to 1.005 um} {violations = 1}}}

test res-width-last {segment B with W 1.005 um, spacing kept} -body {
    lde_test::verdict lde_res_width_last
} -result {0 {{violation: group g: segment W ranges from 1.000 to 1.005 um} {violations = 1}}}

test res-label-off {D A C B D, C labelled on plain poly} -body {
    lde_test::verdict lde_res_off
} -result {0 {{violation: label of group g role C at (3.500, 2.000) lies on no extracted rppd} {violations = 1}}}

test res-label-rsil {D A C B D, C labelled on an rsil body} -body {
    lde_test::verdict lde_res_rsil
} -result {0 {{violation: label of group g role C at (3.500, 2.000) lies on no extracted rppd} {violations = 1}}}

test res-unlabelled {D A X B D, rppd X in the group's area without labels} -body {
    lde_test::verdict lde_res_unlabelled
} -result {0 {{violation: resistor rppd at (3.000, 0.000) in the area of group g has no labels} {violations = 1}}}

test res-one-head {D A B C D, segment A with a head at one end only} -body {
    lde_test::verdict lde_res_one_head
} -result {0 {{violation: segment of group g role A at (1.500, 0.000) has no poly heads at exactly two opposite ends} {violations = 1}}}

test res-mixed {group g on a transistor row and on two rppd segments} -body {
    lde_test::verdict lde_res_mixed
} -result {0 {{violation: group g has labels on transistors and on resistors, its resistors are not measured} {violations = 1}}}

test res-horizontal {D A B D stacked upwards, current along x, passes} -body {
    lde_test::verdict lde_res_horizontal
} -result {0 {{violations = 0}}}

test res-horizontal-table {W across and L along x, spacing taken along y} -body {
    lassign [lde_test::run $lde_test::script $lde_test::groups [file join $lde_test::cases lde_res_horizontal.mag]] status lines
    lde_test::segments $lines
} -result {{D {(0.000, 0.000)} 1.000 4.000 1/1 - 0.500} {A {(0.000, 1.500)} 1.000 4.000 1/1 0.500 0.500} {B {(0.000, 3.000)} 1.000 4.000 1/1 0.500 0.500} {D {(0.000, 4.500)} 1.000 4.000 1/1 0.500 -}}

test res-dummy-top {D A B stacked upwards, no dummy segment at the top end} -body {
    lde_test::verdict lde_res_dummy_top
} -result {0 {{violation: group g, row at x 0.000 um: 0 dummy segments at the top end, at least 1} {violation: group g role B at (0.000, 3.000): no poly beside it on the top} {violations = 2}}}

test fail-res-one-member {D A D of rppd segments, a group of one, stops the check} -body {
    lde_test::verdict lde_res_one_member
} -result {2 {{lde_check: group g has 1 member, two or more are needed}}}

test fail-res-no-limit {limits file without resistor_size_spread_max stops the check} -body {
    set script [lde_test::bare_copy bare_no_size {
        regsub -line {^\s*resistor_size_spread_max.*\n} $text {}
    }]
    lde_test::run $script $lde_test::groups [file join $lde_test::cases lde_res_clean.mag]
} -match glob -result {2 {{lde_check: limits file */bare_no_size/signoff/lde_limits.tcl has no number for resistor_size_spread_max}}}

test fail-res-garbled-limit {resistor_size_spread_max that is not a number stops the check} -body {
    set script [lde_test::bare_copy bare_garbled_size {
        regsub -line {^(\s*resistor_size_spread_max\s+)\S+} $text {\1zero}
    }]
    lde_test::run $script $lde_test::groups [file join $lde_test::cases lde_res_clean.mag]
} -match glob -result {2 {{lde_check: limits file */bare_garbled_size/signoff/lde_limits.tcl has no number for resistor_size_spread_max}}}

# ============================================================================
# Load pair
# ============================================================================

# The generator draws W 4.2 um, L 52 um and a space of 0.5 um, and every
# segment of the generated cell must be measured at exactly those values.
test load-pair {segments of load_pair measured as drawn} -body {
    set folder [lde_test::generate [file join $lde_test::root cells load_pair.tcl]]
    lassign [lde_test::run $lde_test::script [file join $lde_test::root signoff lde_groups.tcl] \
        [file join $folder build mag load_pair.mag]] status lines
    set rows [lde_test::segments $lines]
    set spaces {}
    foreach row $rows {
        if {[lindex $row 0] ne "D"} {
            lappend spaces {*}[lrange $row 5 6]
        }
    }
    list $status [join [lmap row $rows {lindex $row 0}] ""] \
        [lsort -unique [lmap row $rows {lindex $row 2}]] \
        [lsort -unique [lmap row $rows {lindex $row 3}]] \
        [lsort -unique [lmap row $rows {lindex $row 4}]] \
        [lsort -unique $spaces] [lindex $lines end]
} -result {0 DABBAD 4.200 52.000 1/1 0.500 {violations = 0}}

cleanupTests
