#------------------------------------------------------------------------------
# groups.tcl  Cases of the layout groups' parameter check
#------------------------------------------------------------------------------
# Each case writes one group of the committed parameter file anew and runs
# the check on it. The expected text must appear in the message, or the
# case must pass ("ok").

# Wanted width a switch to the quad's drawn fingers and finger width:
#   67.5 um (9 of 7.5):  8 fingers, 67.5 / 8 = 8.4375, up to 8.44 (67.52 um)
#   180 um (24 of 7.5):  24 fingers of 7.5
#   150 um (20 of 7.5):  round(2.5) = 3 eights, 24 fingers of 6.25
#   7.5 um (1 of 7.5):   8 fingers, 0.9375 up to 0.94
set drawn_cases {
    drawn_9_fingers  67.5 7.5 {8 8.44}
    drawn_24_fingers 180  7.5 {24 7.5}
    drawn_20_fingers 150  7.5 {24 6.25}
    drawn_1_finger   7.5  7.5 {8 0.94}
}

# The quad group as the sizing writes it from fingers a switch and their
# width; 9 fingers give 1.125 units of 8
set quad_cases {
    quad_9_fingers  9  7.5  "parameter 'units' = '1.125' is not an integer"
    quad_8_fingers  8  8.44 ok
    quad_12_fingers 12 7.5  "parameter 'units' = '1.5' is not an integer"
    quad_16_fingers 16 7.5  ok
}

# One size a group past its primitive's limit: case, group, entry and
# the message
set group_cases {
    input_pair_odd_runs input_pair {mirror 1 {device sky130_fd_pr__nfet_g5v0d10v5 w 7.5 l 0.5 nf 2 units 12 ratio 1 run 4 split 1 gate_ends 2}}
        "3 runs of the reference and 3 of the output have no symmetric order"
    input_pair_l_short input_pair {mirror 1 {device sky130_fd_pr__nfet_g5v0d10v5 w 7.5 l 0.495 nf 2 units 12 ratio 1 run 3 split 1 gate_ends 2}}
        "L = 0.495 um is under the kit's minimum 0.50 um"
    input_pair_replica_half input_pair {mirror 1 {device sky130_fd_pr__nfet_g5v0d10v5 w 7.5 l 0.5 nf 2 units 12 ratio 1 run 3 split 1 gate_ends 2 rep_units 1.5}}
        "parameter 'rep_units' = '1.5' is not an integer"
    input_pair_replica_in_run input_pair {mirror 1 {device sky130_fd_pr__nfet_g5v0d10v5 w 7.5 l 0.5 nf 2 units 12 ratio 2 run 4 split 1 gate_ends 2 rep_units 1}}
        "put a run there"
    quad_units_over quad {gilbert_quad 1 {device sky130_fd_pr__nfet_g5v0d10v5 w 7.5 l 0.5 nf 2 units 33 rows 2 gate_ends 1}}
        "parameter 'units' = 33 is outside 1 to 32"
    common_gate_units_odd common_gate {pair_common_gate 1 {device sky130_fd_pr__nfet_g5v0d10v5 w 7.5 l 0.5 nf 2 units 5 rows 2 gate_ends 2}}
        "units = 5 must be even"
    common_gate_replica_half common_gate {pair_common_gate 1 {device sky130_fd_pr__nfet_g5v0d10v5 w 7.5 l 0.5 nf 2 units 6 rows 2 gate_ends 2 rep_units 1.5}}
        "parameter 'rep_units' = '1.5' is not an integer"
    common_gate_replica_over common_gate {pair_common_gate 1 {device sky130_fd_pr__nfet_g5v0d10v5 w 7.5 l 0.5 nf 2 units 4 rows 2 gate_ends 2 rep_units 65}}
        "parameter 'rep_units' = 65 is outside 0 to 64"
    common_gate_rows_odd common_gate {pair_common_gate 1 {device sky130_fd_pr__nfet_g5v0d10v5 w 7.5 l 0.5 nf 2 units 4 rows 3 gate_ends 2}}
        "rows = 3 must be 1 or even"
    source_res_l_short source_res {res_array 2 {device sky130_fd_pr__res_xhigh_po_5p73 l 0.505 units_a 24 units_b 24 rows 3 bus_w 4.0}}
        "parameter 'l' = 0.505 um is under its minimum 0.51 um"
    load_res_rows_uneven load_res {res_array 1 {device sky130_fd_pr__res_xhigh_po_5p73 l 2.09 units_a 2 units_b 2 rows 3 bus_w 4.0}}
        "2 units of A and 2 of B do not share out over 3 rows"
    replica_res_odd replica_res {res_array 1 {device sky130_fd_pr__res_xhigh_po_5p73 l 2.09 units_a 3 units_b 3 rows 1 bus_w 1.0}}
        "3 units of A and 3 of B have no symmetric order"
    gate_res_series_odd gate_res {res_array 1 {device sky130_fd_pr__res_xhigh_po_0p69 l 1.06 units_a 1 units_b 1 rows 1 bus_w 1.0 series 3}}
        "have no symmetric order"
    bias_res_units_over bias_res {res_array 1 {device sky130_fd_pr__res_xhigh_po_1p41 l 2.85 units_a 65 units_b 5 series 2}}
        "parameter 'units_a' = 65 is outside 1 to 64"
    lo_res_units_over lo_res {res_array 1 {device sky130_fd_pr__res_xhigh_po_5p73 l 2.18 units_a 65 units_b 65 rows 1 bus_w 1.0}}
        "parameter 'units_a' = 65 is outside 1 to 64"
    dc_block_rows_part dc_block {mim_array 1 {w 30 units_a 11 cols 4}}
        "units_a = 11 do not fill whole rows of 4"
    lo_cap_w_over lo_cap {mim_array 2 {w 30.005 units_a 2 cols 2}}
        "w = 30.005 um is over the kit's 30 um unit"
    vb3_cap_cols_over vb3_cap {mim_array 1 {w 30 units_a 17 cols 17}}
        "parameter 'cols' = 17 is outside 1 to 16"
    vlo_cap_units_over vlo_cap {mim_array 1 {w 30 units_a 65 cols 13}}
        "parameter 'units_a' = 65 is outside 1 to 64"
    trim_cap_units_none trim_cap {mim_array 1 {w 30 units_a 0 cols 1}}
        "parameter 'units_a' = 0 is outside 1 to 64"
    if_cap_w_under if_cap {mim_array 2 {w 1.995 units_a 1 cols 1}}
        "parameter 'w' = 1.995 um is under its minimum 2 um"
    nmos_ring_pwell_on_vss nmos_ring {guard_ring 1 {tap_w 0.6 gap 0.5 dnw 1 tap_net VSS nwell_net VDD outer_net VSS}}
        "tap_net, nwell_net and outer_net must differ with dnw"
    passive_ring_tap_under passive_ring {guard_ring 13 {tap_w 0.405 gap 0.5 dnw 0 tap_net VSS}}
        "parameter 'tap_w' = 0.405 um is under its minimum 0.41 um"
    lo_route_w_under lo_route {diff_route 2 {w 0.395 space 0.8}}
        "parameter 'w' = 0.395 um is under its minimum 0.4 um"
    if_route_space_under if_route {diff_route 1 {w 0.8 space 0.295}}
        "parameter 'space' = 0.295 um is under its minimum 0.3 um"
    tail_route_nets_equal tail_route {diff_route 1 {w 0.8 space 0.8 plus X minus X}}
        "the nets plus minus shield must differ"
}

# Parameter files spoiled as a whole: a line added (+ LINE), the line of a
# variable dropped (- NAME) or its value set anew (NAME VALUE)
set file_cases {
    file_garbled        {+ "set group_quad \{gilbert_quad 1 \{w"} "does not parse"
    file_no_groups      {- groups}                                "has no 'groups'"
    file_no_waiting     {- groups_waiting}                        "has no 'groups_waiting'"
    file_group_dropped  {- group_quad}                            "has no 'group_quad'"
    file_groups_empty   {groups {}}                               "lists no group"
    file_entry_short    {group_quad {gilbert_quad 1}}             "is not {primitive instances parameters}"
    file_no_primitive   {group_quad {nokit_quad 1 {w 7.5}}}       "no primitive 'nokit_quad'"
    file_no_instances   {group_quad {gilbert_quad 0 {w 7.5}}}     "instances = '0' is not a count"
    file_params_odd     {group_quad {gilbert_quad 1 {w 7.5 l}}}   "are not a dict"
    file_waiting_odd    {groups_waiting {common_gate}}            "is not a dict"
}
