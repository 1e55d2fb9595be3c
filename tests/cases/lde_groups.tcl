# ----------------------------------------------------------------------------
# lde_groups.tcl    Group list of the layout check cases
# ----------------------------------------------------------------------------

# Unless its entry says otherwise, a case is one row D A B D of group g with
# W 1.000 um, L 0.500 um, SA = SB = 0.400 um and 0.420 um between islands,
# drawn on the 5 nm grid. PMOS rows sit in an n-well 3.000 um from the
# matched gates on all four sides.
set lde_groups [dict create]

# ============================================================================
# Clean row
# ============================================================================

# D A B D at every limit
dict set lde_groups lde_clean               {g 2}

# ============================================================================
# Well edge
# ============================================================================

# left edge 2.995 um from gate A
dict set lde_groups lde_well_left           {g 2}

# right edge 2.995 um from gate B
dict set lde_groups lde_well_right          {g 2}

# top edge 2.995 um from both gates
dict set lde_groups lde_well_top            {g 2}

# bottom edge 2.995 um under the left half of gate A only
dict set lde_groups lde_well_bottom_first   {g 2}

# bottom edge 2.995 um under the right half of gate A only
dict set lde_groups lde_well_bottom_last    {g 2}

# ============================================================================
# SA and SB
# ============================================================================

# island A with SA 0.405 um, SB 0.400 um
dict set lde_groups lde_sa_over_sb          {g 2}

# island A with SA 0.400 um, SB 0.405 um
dict set lde_groups lde_sb_over_sa          {g 2}

# island A at 0.405 um on both sides, island B at 0.400 um
dict set lde_groups lde_spread_first        {g 2}

# island A at 0.400 um on both sides, island B at 0.405 um
dict set lde_groups lde_spread_last         {g 2}

# ============================================================================
# Spacing
# ============================================================================

# 0.425 um between the left dummy and island A
dict set lde_groups lde_space_first         {g 2}

# 0.425 um between island B and the right dummy
dict set lde_groups lde_space_last          {g 2}

# ============================================================================
# Dummies
# ============================================================================

# A B D, left dummy removed
dict set lde_groups lde_dummy_left          {g 2}

# D A B, right dummy removed
dict set lde_groups lde_dummy_right         {g 2}

# ============================================================================
# Labels
# ============================================================================

# D A X B D, transistor X without labels
dict set lde_groups lde_unlabelled          {g 2}

# D A C B D, island C labelled but drawn without poly
dict set lde_groups lde_no_transistor       {g 2}

# D A X B D, transistor X with a group label and no role label
dict set lde_groups lde_no_role             {g 2}

# D A B D, left dummy labelled with the lower-case role d
dict set lde_groups lde_role_lower          {g 2}

# ============================================================================
# Group list
# ============================================================================

# clean row g and an unlabelled row above it, which was group h
dict set lde_groups lde_group_lost          {g 2 h 2}

# D A B C D, the list asks for four members
dict set lde_groups lde_group_short         {g 4}

# D A B C D, the list asks for two members
dict set lde_groups lde_group_over          {g 2}

# ============================================================================
# Runs that must fail
# ============================================================================

# D A D, a group of one
dict set lde_groups lde_one_member          {g 2}

# clean row, the list gives a group of one
dict set lde_groups lde_list_one            {g 1}

# no layout is committed under this name
dict set lde_groups lde_absent              {g 2}

# clean row with one rect line cut to three numbers
dict set lde_groups lde_garbled             {g 2}

# header only
dict set lde_groups lde_empty               {g 2}

# clean row with an isodiffres rect, a kit layer the check does not know
dict set lde_groups lde_unknown_layer       {g 2}

# The clean copy lde_unlisted is left out of this list on purpose.

# ============================================================================
# NMOS, current along y
# ============================================================================

# D A B D stacked upwards, gates horizontal, no well
dict set lde_groups lde_nmos_vertical       {g 2}

# as lde_nmos_vertical, island B with SB 0.405 um at its top
dict set lde_groups lde_nmos_sb_over_sa     {g 2}

# D A B stacked upwards, top dummy removed
dict set lde_groups lde_nmos_dummy_top      {g 2}

# ============================================================================
# Resistor rows
# ============================================================================

# Unless its entry says otherwise, a resistor case is one row D A B D of
# group g of rppd segments W 1.000 um, L 4.000 um, 0.500 um apart, current
# along y, with a plain poly head 0.400 um long at each end.

# D A B D at every limit
dict set lde_groups lde_res_clean           {g 2}

# A B D, left dummy removed
dict set lde_groups lde_res_dummy_left      {g 2}

# D A B, right dummy removed
dict set lde_groups lde_res_dummy_right     {g 2}

# 0.505 um between the left dummy and segment A
dict set lde_groups lde_res_space_first     {g 2}

# 0.505 um between segment B and the right dummy
dict set lde_groups lde_res_space_last      {g 2}

# segment A with L 4.005 um
dict set lde_groups lde_res_length_first    {g 2}

# segment B with L 4.005 um
dict set lde_groups lde_res_length_last     {g 2}

# segment A with W 1.005 um, the segments to its right moved by 5 nm
dict set lde_groups lde_res_width_first     {g 2}

# segment B with W 1.005 um, the right dummy moved by 5 nm
dict set lde_groups lde_res_width_last      {g 2}

# D A C B D, C labelled but drawn as plain poly
dict set lde_groups lde_res_off             {g 2}

# D A C B D, C labelled on an rsil body
dict set lde_groups lde_res_rsil            {g 2}

# D A X B D, rppd segment X without labels
dict set lde_groups lde_res_unlabelled      {g 2}

# D A B C D, segment A without its top head
dict set lde_groups lde_res_one_head        {g 3}

# clean transistor row D A B D of group g, and segments A B of group g
dict set lde_groups lde_res_mixed           {g 2}

# D A B D stacked upwards, current along x
dict set lde_groups lde_res_horizontal      {g 2}

# as lde_res_horizontal, top dummy removed
dict set lde_groups lde_res_dummy_top       {g 2}

# D A D, a group of one
dict set lde_groups lde_res_one_member      {g 2}
