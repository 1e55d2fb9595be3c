# ----------------------------------------------------------------------------
# bitcell.tcl    8T compute cell, replicas and half cell rows
# ----------------------------------------------------------------------------

namespace eval venda {
    variable frame {0 0 0}

    # cell geometry in nm, x from the word-line edge, y from the row bottom
    variable bitcell [dict create \
        height       5600 \
        width        7000 \
        port_w       400  \
        port_l       4000 \
        port_sa      400  \
        access_x     1000 \
        data_x       1940 \
        bitline_x    600  \
        vss_x        4530 \
        vdd_x        7000 \
        line_width   300  \
        contacts     {2750 3640 4530 5420 6310} \
        gates        {3195 4085 4975 5865} \
        latch_n      {2250 2650} \
        latch_p      {700 1000} \
        latch_l      130  \
        latch_p_l    130  \
        rwl_y        3780 \
        wwl_y        3220 \
        q_y          1310 \
        qb_y         1920 \
    ]
}

# The two read devices stand upright, so their islands line up with those
# of the rows above and below at one pitch. The edge rows of the array are
# then the end dummies of every island column, and no row needs dummies of
# its own. The reference column is drawn mirrored about its VDD line.

proc venda::bit {name} {
    variable bitcell
    return [dict get $bitcell $name]
}

# Paints a box given in cell coordinates of the current frame.
proc venda::cell_box {layer x1 y1 x2 y2} {
    variable frame
    lassign $frame x0 y0 flip
    if {$flip} {
        set left  [expr {$x0 - $x2}]
        set right [expr {$x0 - $x1}]
    } else {
        set left  [expr {$x0 + $x1}]
        set right [expr {$x0 + $x2}]
    }
    paint_box $layer $left [expr {$y0 + $y1}] $right [expr {$y0 + $y2}]
}

proc venda::cell_via {x y} {
    cell_box via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

proc venda::cell_mark {text x y} {
    variable frame
    lassign $frame x0 y0 flip
    mark $text [expr {$flip ? $x0 - $x : $x0 + $x}] [expr {$y0 + $y}]
}

# Contact of 160 nm with its Metal1 pad, centred on a point.
proc venda::cell_contact {type x y} {
    cell_box $type [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
    cell_box metal1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

# ============================================================================
# Read port
# ============================================================================

# One upright island with its horizontal gate. The gate contact sits on
# the side given, at height gate_y.
proc venda::read_island {x side gate_y group role} {
    set width  [bit port_w]
    set length [bit port_l]
    set sa     [bit port_sa]
    set top    [expr {2 * $sa + $length}]
    cell_box ndiff $x 0 [expr {$x + $width}] $top
    cell_box poly [expr {$x - 180}] $sa [expr {$x + $width + 180}] [expr {$sa + $length}]
    set centre [expr {$x + $width / 2}]
    cell_contact ndiffc $centre 150
    cell_contact ndiffc $centre [expr {$top - 150}]

    if {$side eq "left"} {
        set contact_x [expr {$x - 220}]
    } else {
        set contact_x [expr {$x + $width + 220}]
    }
    cell_box poly [expr {$contact_x - 150}] [expr {$gate_y - 150}] \
        [expr {$contact_x + 150}] [expr {$gate_y + 150}]
    cell_contact polycont $contact_x $gate_y

    if {$group ne ""} {
        cell_mark "group=$group" $centre [expr {$sa + $length / 2}]
        cell_mark "role=$role" $centre [expr {$sa + $length / 2}]
    }
    return $contact_x
}

# ============================================================================
# Latch
# ============================================================================

proc venda::latch {} {
    lassign [bit contacts] c0 c1 c2 c3 c4
    lassign [bit gates] g_a1 g_qb g_q g_a2
    lassign [bit latch_n] n_low n_high
    lassign [bit latch_p] p_low p_high
    set half_l   [expr {[bit latch_l] / 2}]
    set half_p_l [expr {[bit latch_p_l] / 2}]

    # diffusions
    cell_box ndiff [expr {$c0 - 150}] $n_low [expr {$c4 + 150}] $n_high
    cell_box pdiff [expr {$c1 - 150}] $p_low [expr {$c3 + 150}] $p_high
    set n_mid [expr {($n_low + $n_high) / 2}]
    set p_mid [expr {($p_low + $p_high) / 2}]
    foreach x [list $c0 $c1 $c2 $c3 $c4] {
        cell_contact ndiffc $x $n_mid
    }
    foreach x [list $c1 $c2 $c3] {
        cell_contact pdiffc $x $p_mid
    }

    # shared gates QB (N2, P2) and Q (N1, P1)
    foreach x [list $g_qb $g_q] {
        cell_box poly [expr {$x - $half_l}] [expr {$p_low - 180}] [expr {$x + $half_l}] [expr {$n_high + 180}]
        cell_box poly [expr {$x - $half_p_l}] [expr {$p_low - 180}] [expr {$x + $half_p_l}] [expr {$p_high + 180}]
    }

    # access gates and the WWL run between them
    set wwl_y [bit wwl_y]
    foreach x [list $g_a1 $g_a2] {
        cell_box poly [expr {$x - $half_l}] [expr {$n_low - 180}] [expr {$x + $half_l}] [expr {$wwl_y + 150}]
        cell_box poly [expr {$x - 150}] [expr {$wwl_y - 150}] [expr {$x + 150}] [expr {$wwl_y + 150}]
        cell_contact polycont $x $wwl_y
    }

    # cross coupling
    set q_y  [bit q_y]
    set qb_y [bit qb_y]
    foreach {x y} [list $g_q $q_y $g_qb $qb_y] {
        cell_box poly [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
        cell_contact polycont $x $y
    }
    cell_box metal1 [expr {$c1 - 130}] [expr {$p_mid - 130}] [expr {$c1 + 130}] [expr {$n_mid + 130}]
    cell_box metal1 [expr {$c3 - 130}] [expr {$p_mid - 130}] [expr {$c3 + 130}] [expr {$n_mid + 130}]
    cell_box metal1 [expr {$g_qb - 130}] [expr {$qb_y - 130}] [expr {$c3 + 130}] [expr {$qb_y + 130}]

    # write bitlines and latch VSS, each via beside its contact
    set via_y [expr {$n_high + 100}]
    foreach x [list $c0 $c2 $c4] {
        cell_box metal1 [expr {$x - 130}] [expr {$n_mid - 130}] [expr {$x + 130}] [expr {$via_y + 150}]
        cell_via $x $via_y
    }

    # n-well with its tie on VDD below the PMOS row
    set vdd_x [bit vdd_x]
    cell_box nwell [expr {$c1 - 150 - 310}] -90 [expr {$c3 + 150 + 310}] [expr {$p_high + 310}]
    cell_box nsubdiff [expr {$c2 - 250}] 150 [expr {$c2 + 250}] 450
    cell_contact nsubdiffcont $c2 300
    cell_box metal1 [expr {$c2 - 130}] 170 [expr {$c2 + 130}] [expr {$p_mid + 130}]
    cell_box metal1 [expr {$c2 - 130}] 170 [expr {$vdd_x + 150}] 430
    cell_via $vdd_x 300

    # substrate tie above the WWL run, joined to the VSS run at the top
    cell_box psubdiff [expr {$c2 - 200}] 3450 [expr {$c2 + 200}] 4050
    cell_contact psubdiffcont $c2 3750
}

# ============================================================================
# Rows
# ============================================================================

# Draws one row of the column at (x, y) in nm, mirrored for the reference
# column. Kinds: bit (compute cell), replica, upper and lower (the two
# rows of the half cell). The read word line leaves the cell at x = 0 on
# Metal1 at rwl_y, and the write word line of a bit cell at wwl_y. The
# read islands carry role labels unless role is empty.
proc venda::bitcell_row {x y kind flip group access_role data_role} {
    variable frame
    set frame [list $x $y $flip]
    if {$kind ni {bit replica upper lower}} {
        error "bitcell_row: unknown kind $kind"
    }
    set access_x [bit access_x]
    set data_x   [bit data_x]
    set width    [bit port_w]
    set top      [expr {2 * [bit port_sa] + [bit port_l]}]
    set top_y    [expr {$top - 150}]
    lassign [bit contacts] c0 c1 c2 c3 c4
    lassign [bit gates] g_a1 g_qb g_q g_a2
    set vss_x [bit vss_x]
    set vdd_x [bit vdd_x]
    set bitline_x [bit bitline_x]
    set line [expr {[bit line_width] / 2}]
    set height [bit height]

    # read islands, source and drain of the series node at the bottom
    set access_centre [expr {$access_x + $width / 2}]
    set data_centre   [expr {$data_x + $width / 2}]
    set rwl_contact [read_island $access_x left [bit rwl_y] $group $access_role]
    set q_contact   [read_island $data_x right [bit q_y] $group $data_role]
    cell_box metal1 [expr {$access_centre - 130}] 20 [expr {$data_centre + 130}] 280
    cell_box metal1 0 [expr {[bit rwl_y] - 130}] [expr {$rwl_contact + 130}] [expr {[bit rwl_y] + 130}]

    # access drain to the bitline, or to the series node of a half cell
    if {$kind eq "lower"} {
        cell_box metal1 [expr {$access_centre - 130}] [expr {$top_y - 130}] 1750 [expr {$top_y + 130}]
        cell_via 1600 $top_y
    } else {
        cell_box metal1 [expr {$bitline_x - 150}] [expr {$top_y - 130}] [expr {$access_centre + 130}] [expr {$top_y + 130}]
        cell_via $bitline_x $top_y
    }

    # data source to VSS, or to the series node of a half cell
    if {$kind eq "upper"} {
        cell_box metal1 1650 [expr {$top_y - 130}] [expr {$data_centre + 130}] [expr {$top_y + 130}]
        cell_via 1800 $top_y
    } else {
        cell_box metal1 [expr {$data_centre - 130}] [expr {$top_y - 130}] [expr {$vss_x + 130}] [expr {$top_y + 130}]
    }

    # substrate tie to the VSS line
    cell_box metal1 [expr {$vss_x - 130}] 3620 [expr {$vss_x + 130}] [expr {$top_y + 150}]
    cell_via $vss_x $top_y

    latch

    # storage node to the data gate
    set q_y [bit q_y]
    cell_box metal1 [expr {$q_contact - 130}] [expr {$q_y - 130}] [expr {$g_q + 130}] [expr {$q_y + 130}]

    # write word line: from the edge for a bit cell, to VSS for a replica
    set wwl_y [bit wwl_y]
    if {$kind eq "bit"} {
        cell_box metal1 0 [expr {$wwl_y - 130}] [expr {$g_a2 + 130}] [expr {$wwl_y + 130}]
    } else {
        cell_box metal1 [expr {$g_a1 - 130}] [expr {$wwl_y - 130}] [expr {$g_a2 + 130}] [expr {$wwl_y + 130}]
        cell_via $vss_x $wwl_y
        set p_mid [expr {([lindex [bit latch_p] 0] + [lindex [bit latch_p] 1]) / 2}]
        cell_box metal1 [expr {$c1 - 130}] 170 [expr {$c1 + 130}] [expr {$p_mid + 130}]
        cell_box metal1 [expr {$c1 - 130}] 170 [expr {$c2 + 130}] 430
    }

    # column lines, each the full row height
    foreach x [list $bitline_x $c0 $vss_x $c4 $vdd_x] {
        cell_box metal2 [expr {$x - $line}] 0 [expr {$x + $line}] $height
    }
}

# Series node of a half cell, from the data source of the upper row to the
# access drain of the lower row, both at the top of their rows.
proc venda::half_link {x y flip} {
    variable frame
    set frame [list $x $y $flip]
    set top_y [expr {2 * [bit port_sa] + [bit port_l] - 150}]
    set upper_y [expr {[bit height] + $top_y}]
    cell_box metal2 1450 [expr {$top_y - 150}] 1950 [expr {$top_y + 150}]
    cell_box metal2 1650 [expr {$top_y - 150}] 1950 [expr {$upper_y + 150}]
}
