# ----------------------------------------------------------------------------
# rules.tcl    SG13G2 layout numbers used by the generators
# ----------------------------------------------------------------------------

namespace eval venda {
    variable rules

    # all distances in nm, on the 5 nm manufacturing grid
    set rules [dict create \
        grid                    5    \
        act_width_min           150  \
        act_space               210  \
        gate_length_min         130  \
        poly_space              180  \
        poly_endcap             180  \
        poly_active_space       70   \
        cont_size               160  \
        cont_space              180  \
        cont_active_enc         70   \
        cont_poly_enc           70   \
        polycont_active_space   140  \
        diffcont_gate_space     110  \
        m1_width                160  \
        m1_space                180  \
        m1_wide_space           220  \
        m1_cont_endcap          50   \
        via1_size               190  \
        via1_space              220  \
        m1_via1_enc             10   \
        m1_via1_endcap          50   \
        m2_via1_enc             5    \
        m2_via1_endcap          50   \
        m2_width                200  \
        m2_space                210  \
        m2_wide_space           240  \
        via2_size               190  \
        m2_via2_enc             5    \
        m2_via2_endcap          50   \
        m3_via2_enc             5    \
        m3_via2_endcap          50   \
        m3_width                200  \
        m3_space                210  \
        m3_wide_space           240  \
        m3_wide_width           390  \
        nwell_pdiff_enc         310  \
        nwell_ntap_enc          240  \
        nwell_ndiff_space       310  \
        nwell_ptap_space        240  \
        latchup_tie_reach       20000 \
    ]

    # layout choices of the library, not kit rules
    variable style
    set style [dict create \
        sa_default              400  \
        island_space_default    420  \
        sd_strip_width          260  \
        gate_strip_inset        170  \
        gate_cont_height        160  \
        rail_width              400  \
        rail_space              300  \
        rail_gap                350  \
        strap_overrun           150  \
        via_box                 200  \
        ring_width              360  \
        ring_cont_inset         100  \
        ring_corner_clear       500  \
        ring_clearance          500  \
        well_proximity_min      3000 \
        dummies_default         2    \
        track_width             300  \
        track_space             300  \
    ]
}

proc venda::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc venda::style {name} {
    variable style
    return [dict get $style $name]
}
