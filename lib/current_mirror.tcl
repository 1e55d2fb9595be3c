# ----------------------------------------------------------------------------
# current_mirror.tcl    Ratioed mirror in the split-finger construction
# ----------------------------------------------------------------------------

namespace eval venda {}

# Role A is the diode, role B the output. Both devices are symmetric about
# the centre of the row, so their centroids coincide.
proc venda::mirror_pattern {diode output dummies} {
    if {$diode < 1 || $output < 1 || $dummies < 1} {
        error "mirror_pattern: counts must be positive"
    }
    set total [expr {$diode + $output}]
    set centre ""
    if {$total % 2 == 0} {
        if {$diode % 2 || $output % 2} {
            error "mirror_pattern: $diode:$output has no symmetric split, double both"
        }
    } elseif {$diode % 2} {
        set centre A
        incr diode -1
    } else {
        set centre B
        incr output -1
    }

    if {$diode <= $output} {
        set minority A
        set majority B
        set count [expr {$diode / 2}]
    } else {
        set minority B
        set majority A
        set count [expr {$output / 2}]
    }
    set half [expr {$total / 2}]
    set left [lrepeat $half $majority]
    for {set index 0} {$index < $count} {incr index} {
        set slot [expr {int(($index + 0.5) * $half / $count)}]
        lset left $slot $minority
    }
    set left [join $left ""]
    set ends [string repeat D $dummies]
    return "$ends$left$centre[string reverse $left]$ends"
}

# With -cascode {W L factor} a second row of cascodes, factor times the
# islands of the mirror row, is drawn below the mirror row. Each row has its
# own rail bundle, because straps of the two rows would cross in a shared
# one, and Metal1 jogs at both ends join the rails of common nets. The
# cascode gates sit on -cascode_gate, the input by default (self-cascode),
# or a bias net of their own (wide swing). Either way the cascodes hold the
# drains of both mirror devices at the same voltage, so the output
# conductance of the mirror row drops out of the ratio.
proc venda::current_mirror {args} {
    set defaults [list \
        -type     pmos \
        -ratio    {2 8} \
        -w        4.0 \
        -l        2.0 \
        -input    IN \
        -output   OUT \
        -supply   "" \
        -group    mirror \
        -dummies  [style dummies_default] \
        -origin   {0 0} \
        -cascode  {} \
        -cascode_gate "" \
        -internal {XD YD} \
    ]
    array set opt [parse_options current_mirror $defaults $args]
    if {$opt(-supply) eq ""} {
        set opt(-supply) [expr {$opt(-type) eq "pmos" ? "VDD" : "VSS"}]
    }
    lassign $opt(-ratio) diode output
    set pattern [mirror_pattern $diode $output $opt(-dummies)]

    if {$opt(-cascode) eq ""} {
        set nets [dict create \
            A [dict create gate $opt(-input) drain $opt(-input)  source $opt(-supply)] \
            B [dict create gate $opt(-input) drain $opt(-output) source $opt(-supply)]]
        set geometry [finger_array -type $opt(-type) -w $opt(-w) -l $opt(-l) \
            -pattern $pattern -nets $nets -supply $opt(-supply) -group $opt(-group) \
            -origin $opt(-origin) -rails [list $opt(-input) $opt(-output) $opt(-supply)]]
        dict set geometry pattern $pattern
        return $geometry
    }

    # mirror row above its bundle, cascode row below the second bundle
    lassign $opt(-cascode) cascode_w cascode_l factor
    lassign $opt(-internal) node_a node_b
    set bias [expr {$opt(-cascode_gate) eq "" ? $opt(-input) : $opt(-cascode_gate)}]
    if {$bias in [list $opt(-output) $opt(-supply) $node_a $node_b]} {
        error "current_mirror: cascode gate $bias is already a net of the mirror"
    }
    set cascode_pattern [mirror_pattern [expr {$diode * $factor}] \
        [expr {$output * $factor}] $opt(-dummies)]
    set mirror [row_plan [concat [row_defaults] [list -type $opt(-type) -w $opt(-w) -l $opt(-l) \
        -pattern $pattern -supply $opt(-supply) -group $opt(-group) \
        -nets [dict create \
            A [dict create gate $opt(-input) drain $node_a source $opt(-supply)] \
            B [dict create gate $opt(-input) drain $node_b source $opt(-supply)]]]]]
    set cascode [row_plan [concat [row_defaults] [list -type $opt(-type) -w $cascode_w -l $cascode_l \
        -pattern $cascode_pattern -supply $opt(-supply) -group $opt(-group)_cascode \
        -nets [dict create \
            A [dict create gate $bias drain $opt(-input)  source $node_a] \
            B [dict create gate $bias drain $opt(-output) source $node_b]]]]]

    set x [nm [lindex $opt(-origin) 0]]
    set y [nm [lindex $opt(-origin) 1]]
    set span [expr {max([dict get $mirror row_width], [dict get $cascode row_width])}]
    set grid [rule grid]
    set mirror_x  [expr {$x + ($span - [dict get $mirror row_width]) / 2 / $grid * $grid}]
    set cascode_x [expr {$x + ($span - [dict get $cascode row_width]) / 2 / $grid * $grid}]

    set upper_rails [rail_bundle [list $opt(-supply) $node_a $node_b $opt(-input)] \
        [expr {$y - [dict get $mirror reach] - [style rail_gap]}]]
    set low [lindex [rails_span $upper_rails] 0]
    set lower_nets [list $opt(-input) $opt(-output) $node_a $node_b $opt(-supply)]
    if {$bias ne $opt(-input)} {
        set lower_nets [linsert $lower_nets 0 $bias]
    }
    set lower_rails [rail_bundle $lower_nets [expr {$low - [style rail_gap]}]]
    set low [lindex [rails_span $lower_rails] 0]
    set cascode_edge [expr {$low - [style rail_gap] - [dict get $cascode reach]}]

    set upper [finger_row $mirror $mirror_x $y down $upper_rails]
    set lower [finger_row $cascode $cascode_x $cascode_edge up $lower_rails]
    set jogs [join_bundles $upper_rails $lower_rails [expr {$x - [style rail_gap]}] \
        [expr {$x + $span + [style rail_gap]}]]
    set gates [concat [dict get $upper matched_gates] [dict get $lower matched_gates]]
    set frame [enclose $opt(-type) $opt(-supply) \
        [concat [list [dict get $upper box] [dict get $lower box]] $jogs] $gates \
        [list $upper_rails $lower_rails]]

    return [dict create bounds [dict get $frame bounds] rails $upper_rails \
        cascode_rails $lower_rails pattern $pattern cascode_pattern $cascode_pattern \
        islands [row_islands $mirror $mirror_x] \
        cascode_islands [row_islands $cascode $cascode_x] \
        matched_gates $gates ring [dict get $frame ring]]
}
