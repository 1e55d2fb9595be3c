# ----------------------------------------------------------------------------
# diff_pair.tcl    Common-centroid differential pair on one row
# ----------------------------------------------------------------------------

namespace eval venda {}

# Role A takes the first input and drain, role B the second. The unit ABBA
# is its own mirror image and sources and drains are mirrored about the row
# centre, so each device is symmetric about that centre and half of its
# islands face their drain to the left, half to the right.

# The pair turns the islands of finger_array round, so each drain faces
# the row end across a gap to a tail strap. With the drains toward the
# centre, the two middle islands of ABBA repeated belong to one device and
# face drain to drain, and in Magic's extraction of the PMOS test case that
# drain came out at 21.4 fF against 22.8 fF for the other. Turned round,
# the two outer islands of A faced the dummies instead, so P took 1.4 fF
# more from VDD and 1.5 fF less from the tail than Q in the comparator,
# and the tail edge kicked the two drains apart. The outermost device
# islands therefore keep the order of finger_array and face drain to drain
# with their neighbours of B, and each drain sees the other once, the tail
# in every other gap and the dummies never.

# Uniform straps give both drains one strap length and the same rails
# crossed, so any rail order keeps the two sides equal. The order below
# puts each drain beside its own input and the tail between the drains.

# A supply named again at the end of -rails becomes a second rail of that
# supply below the bundle, tied to the ring on both sides and crossed by no
# strap. With the supply also first, the bundle reads the same from both
# ends, and rails that mirror each other meet the same neighbours.
proc venda::diff_pair {args} {
    set defaults [list \
        -type    pmos \
        -w       8.0 \
        -l       2.0 \
        -sa      [expr {[style sa_default] / 1000.0}] \
        -space   [expr {[style island_space_default] / 1000.0}] \
        -units   2 \
        -dummies [style dummies_default] \
        -inputs  {INP INN} \
        -drains  {OUTN OUTP} \
        -tail    "" \
        -supply  "" \
        -group   pair \
        -origin  {0 0} \
        -rails   {} \
    ]
    array set opt [parse_options diff_pair $defaults $args]

    # checks
    if {$opt(-type) ni {pmos nmos}} {
        error "diff_pair: type must be pmos or nmos, not $opt(-type)"
    }
    if {$opt(-supply) eq ""} {
        set opt(-supply) [expr {$opt(-type) eq "pmos" ? "VDD" : "VSS"}]
    }
    foreach key {-units -dummies} {
        if {![string is integer -strict $opt($key)] || $opt($key) < 1} {
            error "diff_pair: $key must be a whole number of 1 or more, not $opt($key)"
        }
    }
    foreach {key what} {-inputs "gate nets" -drains "drain nets"} {
        if {[llength $opt($key)] != 2} {
            error "diff_pair: $key needs two $what, A then B, not {$opt($key)}"
        }
        if {[lindex $opt($key) 0] eq [lindex $opt($key) 1]} {
            error "diff_pair: $key names [lindex $opt($key) 0] twice"
        }
    }
    if {$opt(-tail) eq ""} {
        error "diff_pair: a tail net is required"
    }
    lassign $opt(-inputs) gate_a gate_b
    lassign $opt(-drains) drain_a drain_b
    if {$opt(-tail) in $opt(-drains)} {
        error "diff_pair: tail $opt(-tail) is also a drain"
    }

    # pattern, nets and rail order
    set ends    [string repeat D $opt(-dummies)]
    set pattern "$ends[string repeat ABBA $opt(-units)]$ends"
    set nets [dict create \
        A [dict create gate $gate_a drain $drain_a source $opt(-tail)] \
        B [dict create gate $gate_b drain $drain_b source $opt(-tail)]]
    set names $opt(-rails)
    set shield [expr {[llength $names] > 1 && [lindex $names end] eq $opt(-supply)
        && $opt(-supply) in [lrange $names 0 end-1]}]
    if {$shield} {
        set names [lrange $names 0 end-1]
    }
    set order {}
    foreach net [concat $names \
            [list $gate_a $drain_a $opt(-tail) $drain_b $gate_b $opt(-supply)]] {
        if {$net ni $order} {
            lappend order $net
        }
    }

    set plan [row_plan [concat [row_defaults] [list -type $opt(-type) \
        -w $opt(-w) -l $opt(-l) -sa $opt(-sa) -space $opt(-space) \
        -pattern $pattern -nets $nets -supply $opt(-supply) \
        -group $opt(-group) -uniform 1]]]

    # drains toward the row ends, but the outermost device islands face
    # their neighbours
    set active [lmap item [dict get $plan islands] {
        if {[dict get $item role] eq "D"} continue
        dict get $item index
    }]
    set outermost [list [lindex $active 0] [lindex $active end]]
    set islands {}
    foreach item [dict get $plan islands] {
        if {[dict get $item index] in $outermost} {
            lappend islands $item
            continue
        }
        lappend islands [dict merge $item [dict create \
            left [dict get $item right] right [dict get $item left] \
            flipped [expr {![dict get $item flipped]}]]]
    }
    dict set plan islands $islands

    # row above its rails, ring and well around both
    set x [nm [lindex $opt(-origin) 0]]
    set y [nm [lindex $opt(-origin) 1]]
    set rails [rail_bundle $order [expr {$y - [dict get $plan reach] - [style rail_gap]}]]
    set bundles [list $rails]
    if {$shield} {
        set low [lindex [rails_span $rails] 0]
        lappend bundles [rail_bundle [list $opt(-supply)] [expr {$low - [style rail_space]}]]
    }
    set row [finger_row $plan $x $y down $rails]
    set frame [enclose $opt(-type) $opt(-supply) [list [dict get $row box]] \
        [dict get $row matched_gates] $bundles]

    return [dict create bounds [dict get $frame bounds] rails $rails \
        pitch [dict get $plan pitch] islands [row_islands $plan $x] \
        matched_gates [dict get $row matched_gates] ring [dict get $frame ring] \
        pattern $pattern]
}
