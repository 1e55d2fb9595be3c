# ----------------------------------------------------------------------------
# draw.tcl    Painting and labelling primitives in nanometres
# ----------------------------------------------------------------------------

namespace eval venda {}

proc venda::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc venda::nm {microns} {
    set value [expr {round($microns * 1000.0)}]
    if {$value % [rule grid] != 0} {
        error "venda: $microns um is off the [rule grid] nm grid"
    }
    return $value
}

proc venda::paint_box {layer x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % [rule grid] != 0} {
            error "venda: $layer box $x1 $y1 $x2 $y2 is off the grid"
        }
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc venda::erase_box {layers x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layers
}

# Via1 cut centred on a point; the metal around it is drawn by the caller.
proc venda::via1_at {x y} {
    set half [expr {[style via_box] / 2}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Marks sit on a speck of comment paint, which reaches neither GDS nor the
# extracted netlist, so they never name a net.
proc venda::mark {text x y} {
    paint_box comment [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    box [um $x] [um $y] [um $x] [um $y]
    label $text c comment
}

proc venda::port_label {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# ============================================================================
# Cell frame
# ============================================================================

proc venda::cell_begin {name} {
    drc off
    snap internal
    if {[file exists build/mag/$name.mag]} {
        file delete build/mag/$name.mag
    }
    load $name -silent
    box values 0 0 0 0
}

proc venda::cell_end {name} {
    file mkdir build/mag build/gds
    set here [pwd]
    cd build/mag
    save $name
    cd $here
    gds write build/gds/$name.gds
}
