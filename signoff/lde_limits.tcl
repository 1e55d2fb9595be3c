# ----------------------------------------------------------------------------
# lde_limits.tcl    Layout-dependent-effect limits of matched groups
# ----------------------------------------------------------------------------

# distances in um, counts in islands
set lde_limits [dict create \
    sa_sb_difference_max      0.000 \
    group_sa_sb_spread_max    0.000 \
    neighbour_space_spread    0.000 \
    dummies_per_end_min       1     \
    pmos_well_edge_min        3.000 \
    resistor_size_spread_max  0.000 \
]
