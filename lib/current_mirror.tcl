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

proc venda::current_mirror {args} {
    array set opt [list \
        -type    pmos \
        -ratio   {2 8} \
        -w       4.0 \
        -l       2.0 \
        -input   IN \
        -output  OUT \
        -supply  "" \
        -group   mirror \
        -dummies [style dummies_default] \
        -origin  {0 0} \
    ]
    foreach {key value} $args {
        if {![info exists opt($key)]} {
            error "current_mirror: unknown option $key"
        }
        set opt($key) $value
    }
    if {$opt(-supply) eq ""} {
        set opt(-supply) [expr {$opt(-type) eq "pmos" ? "VDD" : "VSS"}]
    }
    lassign $opt(-ratio) diode output
    set pattern [mirror_pattern $diode $output $opt(-dummies)]
    set nets [dict create \
        A [dict create gate $opt(-input) drain $opt(-input)  source $opt(-supply)] \
        B [dict create gate $opt(-input) drain $opt(-output) source $opt(-supply)]]
    set geometry [finger_array -type $opt(-type) -w $opt(-w) -l $opt(-l) \
        -pattern $pattern -nets $nets -supply $opt(-supply) -group $opt(-group) \
        -origin $opt(-origin) -rails [list $opt(-input) $opt(-output) $opt(-supply)]]
    dict set geometry pattern $pattern
    return $geometry
}
