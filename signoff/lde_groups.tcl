# ----------------------------------------------------------------------------
# lde_groups.tcl    Matched groups and member counts of every cell
# ----------------------------------------------------------------------------

# A cell without matched groups still needs an entry, an empty list.
set lde_groups [dict create \
    readout_mirror   {readout 12 readout_cascode 24} \
    mirror_1to4      {mirror 10} \
    sense_comparator {pre_pair 24 pre_tail 20 pre_load 9 pre_rload 4 pair 4 latch_p 4 latch_n 4} \
    cim_array        {compute 40 reference 44} \
    cim_array_trim   {compute 16 reference 20} \
    cascode_bias     {} \
    load_pair        {load 4} \
]
