#------------------------------------------------------------------------------
# primitive_params.tcl  Parameter cases of the primitives
#------------------------------------------------------------------------------
# Each case is a name, a proc in namespace cesmo, its parameters and the
# expected result. "draws" means the call must return a new cell. Any other
# text must appear in the error message, and no cell may be drawn. The
# wrong kit is the made-up name nokit. res_draws_high_po follows
# res_draws_xhigh_po at the same width and l, so it fails if the two kinds
# share a cell name, and res_draws_series_pair follows
# res_draws_parallel_pair in the same way for the series count.

set cases {
    {pair_draws_at_w_min        pair_common_centroid {w 0.42}                                    draws}
    {pair_w_just_under_min      pair_common_centroid {w 0.415}                                   "under the kit's minimum 0.42 um"}
    {pair_w_zero                pair_common_centroid {w 0}                                       "under the kit's minimum 0.42 um"}
    {pair_w_negative            pair_common_centroid {w -1}                                      "under its minimum 0 um"}
    {pair_draws_at_l_min        pair_common_centroid {w 1 l 0.5}                                 draws}
    {pair_l_just_under_min      pair_common_centroid {w 1 l 0.495}                               "L = 0.495 um is under the kit's minimum 0.50 um"}
    {pair_w_not_a_number        pair_common_centroid {w 7.5u}                                    "is not a number of um"}
    {pair_w_nan                 pair_common_centroid {w NaN}                                     "is not a number of um"}
    {pair_w_missing             pair_common_centroid {l 0.5}                                     "parameter 'w' is missing"}
    {pair_garbled_odd_dict      pair_common_centroid {w 7.5 l}                                   "must be a dict"}
    {pair_unknown_parameter     pair_common_centroid {w 7.5 fingers 2}                           "unknown parameter 'fingers'"}
    {pair_device_nokit          pair_common_centroid {w 7.5 device nokit_fd_pr__nfet_g5v0d10v5}  "unknown device 'nokit_fd_pr__nfet_g5v0d10v5'"}
    {pair_device_pfet           pair_common_centroid {w 7.5 device sky130_fd_pr__pfet_g5v0d10v5} "this primitive draws only nmos_hv"}
    {pair_device_native         pair_common_centroid {w 7.5 device sky130_fd_pr__nfet_03v3_nvt}  "this primitive draws only nmos_hv"}
    {pair_nf_odd                pair_common_centroid {w 1 nf 3}                                  "nf = 3 must be even"}
    {pair_nf_just_under_min     pair_common_centroid {w 1 nf 1}                                  "outside 2 to 64"}
    {pair_units_odd             pair_common_centroid {w 1 units 3}                               "units = 3 must be even"}
    {pair_rows_odd              pair_common_centroid {w 1 rows 3}                                "rows = 3 must be 1 or even"}
    {pair_draws_two_rows        pair_common_centroid {w 1 rows 2}                                draws}
    {pair_dummies_just_over_max pair_common_centroid {w 1 dummies 3}                             "outside 1 to 2"}
    {pair_draws_two_dummies     pair_common_centroid {w 1 dummies 2}                             draws}
    {pair_bus_just_under_min    pair_common_centroid {w 1 bus_w 0.315}                           "under its minimum 0.32 um"}
    {pair_net_not_a_name        pair_common_centroid {w 1 da 1x}                                 "is not a net name"}
    {pair_nets_equal            pair_common_centroid {w 1 da X db X}                             "must differ"}
    {cg_draws_at_w_min          pair_common_gate     {w 0.42}                                    draws}
    {cg_w_just_under_min        pair_common_gate     {w 0.415}                                   "under the kit's minimum 0.42 um"}
    {cg_l_just_under_min        pair_common_gate     {w 1 l 0.495}                               "L = 0.495 um is under the kit's minimum 0.50 um"}
    {cg_draws_four_units        pair_common_gate     {w 1 units 4}                               draws}
    {cg_units_odd               pair_common_gate     {w 1 units 3}                               "units = 3 must be even"}
    {cg_units_just_under_min    pair_common_gate     {w 1 units 1}                               "outside 2 to 64"}
    {cg_units_just_over_max     pair_common_gate     {w 1 units 65}                              "outside 2 to 64"}
    {cg_draws_two_rows          pair_common_gate     {w 1 rows 2}                                draws}
    {cg_draws_four_rows         pair_common_gate     {w 1 rows 4}                                draws}
    {cg_rows_odd                pair_common_gate     {w 1 rows 3}                                "rows = 3 must be 1 or even"}
    {cg_rows_just_over_max      pair_common_gate     {w 1 rows 17}                               "outside 1 to 16"}
    {cg_nf_odd                  pair_common_gate     {w 1 nf 3}                                  "nf = 3 must be even"}
    {cg_draws_gate_ends         pair_common_gate     {w 1 rows 2 gate_ends 2}                    draws}
    {cg_gate_ends_just_over_max pair_common_gate     {w 1 gate_ends 3}                           "outside 1 to 2"}
    {cg_draws_two_dummies       pair_common_gate     {w 1 rows 2 dummies 2}                      draws}
    {cg_dummies_just_over_max   pair_common_gate     {w 1 dummies 3}                             "outside 1 to 2"}
    {cg_draws_block_nets        pair_common_gate     {w 1 rows 2 g VB3 da TA db TB sa S2C sb S3} draws}
    {cg_draws_replica           pair_common_gate     {w 1 rows 2 rep_units 1}                    draws}
    {cg_draws_replica_four_rows pair_common_gate     {w 1 units 4 rows 4 rep_units 3}            draws}
    {cg_replica_single_row      pair_common_gate     {w 1 rep_units 1}                           "needs rows of a pair"}
    {cg_replica_just_under_min  pair_common_gate     {w 1 rows 2 rep_units -1}                   "outside 0 to 64"}
    {cg_replica_just_over_max   pair_common_gate     {w 1 rows 2 rep_units 65}                   "outside 0 to 64"}
    {cg_replica_on_gate         pair_common_gate     {w 1 rows 2 rep_units 1 rep_s G}            "must differ"}
    {cg_replica_on_source       pair_common_gate     {w 1 rows 2 rep_units 1 rep_s SA}           "must differ"}
    {cg_sources_equal           pair_common_gate     {w 1 sa X sb X}                             "must differ"}
    {cg_gate_on_drain           pair_common_gate     {w 1 g DA}                                  "must differ"}
    {cg_two_gates               pair_common_gate     {w 1 ga GA}                                 "unknown parameter 'ga'"}
    {cg_device_pfet             pair_common_gate     {w 1 device sky130_fd_pr__pfet_g5v0d10v5}   "this primitive draws only nmos_hv"}
    {ring_draws_plain           guard_ring           {area {0 0 5 5}}                            draws}
    {ring_draws_dnw             guard_ring           {area {0 0 5 5} dnw 1}                      draws}
    {ring_area_missing          guard_ring           {dnw 1}                                     "parameter 'area' is missing"}
    {ring_area_three_numbers    guard_ring           {area {0 0 5}}                              "is not {x0 y0 x1 y1}"}
    {ring_area_not_numbers      guard_ring           {area {0 0 five 5}}                         "not a number of um"}
    {ring_area_turned_over      guard_ring           {area {5 5 0 0}}                            "empty or turned over"}
    {ring_area_empty            guard_ring           {area {0 0 0 5}}                            "empty or turned over"}
    {ring_tap_just_under_min    guard_ring           {area {0 0 5 5} tap_w 0.405}                "under its minimum 0.41 um"}
    {ring_draws_at_tap_min      guard_ring           {area {0 0 5 5} tap_w 0.41}                 draws}
    {ring_gap_just_under_min    guard_ring           {area {0 0 5 5} gap 0.365}                  "under its minimum 0.37 um"}
    {ring_dnw_not_bool          guard_ring           {area {0 0 5 5} dnw 2}                      "is not 0 or 1"}
    {ring_unknown_parameter     guard_ring           {area {0 0 5 5} dnwell 1}                   "unknown parameter 'dnwell'"}
    {ring_garbled_odd_dict      guard_ring           {area}                                      "must be a dict"}
    {ring_nets_equal_dnw        guard_ring           {area {0 0 5 5} dnw 1 tap_net VSS}          "must differ with dnw"}
    {pid_draws_at_units_min     pair_interdigitated  {w 0.42 units 1}                            draws}
    {pid_units_just_under_min   pair_interdigitated  {w 1 units 0}                               "outside 1 to 64"}
    {pid_draws_two_rows         pair_interdigitated  {w 1 units 3 rows 2}                        draws}
    {pid_rows_odd               pair_interdigitated  {w 1 rows 3}                                "rows = 3 must be 1 or even"}
    {pid_w_just_under_min       pair_interdigitated  {w 0.415}                                   "under the kit's minimum 0.42 um"}
    {pid_nets_equal             pair_interdigitated  {w 1 ga X gb X}                             "must differ"}
    {mirror_draws_1_to_2        mirror               {w 0.42 units 1 ratio 2}                    draws}
    {mirror_draws_split         mirror               {w 1 units 4 split 1 run 2}                 draws}
    {mirror_no_symmetric_order  mirror               {w 1 units 1 ratio 1}                       "no symmetric order"}
    {mirror_units_not_runs      mirror               {w 1 units 3 run 2}                         "no whole number of runs"}
    {mirror_ratio_just_over_max mirror               {w 1 ratio 17}                              "outside 1 to 16"}
    {mirror_split_not_bool      mirror               {w 1 split 2}                               "is not 0 or 1"}
    {mirror_nets_equal          mirror               {w 1 split 1 sr X so X}                     "must differ"}
    {mirror_draws_replica       mirror               {w 1 units 4 split 1 run 2 rep_units 1}     draws}
    {mirror_draws_replica_1_to_2 mirror              {w 1 units 2 ratio 2 split 1 rep_units 3}   draws}
    {mirror_replica_in_run      mirror               {w 1 units 1 ratio 2 split 1 rep_units 1}   "put a run there"}
    {mirror_replica_common_source mirror             {w 1 units 4 run 2 rep_units 1}             "needs split = 1"}
    {mirror_replica_just_over_max mirror             {w 1 units 4 split 1 run 2 rep_units 65}    "outside 0 to 64"}
    {mirror_replica_on_gate     mirror               {w 1 units 4 split 1 run 2 rep_units 1 rep_g G} "must differ"}
    {mirror_replica_sources_equal mirror             {w 1 units 4 split 1 run 2 rep_units 1 rep_s SR} "must differ"}
    {mirror_device_pfet         mirror               {w 1 device sky130_fd_pr__pfet_g5v0d10v5}   "this primitive draws only nmos_hv"}
    {mirror_device_nokit        mirror               {w 1 device nokit_fd_pr__nfet_g5v0d10v5}    "unknown device 'nokit_fd_pr__nfet_g5v0d10v5'"}
    {quad_draws_at_w_min        gilbert_quad         {w 0.42}                                    draws}
    {quad_rows_just_under_min   gilbert_quad         {w 1 rows 1}                                "outside 2 to 16"}
    {quad_rows_odd              gilbert_quad         {w 1 rows 3}                                "rows = 3 must be even"}
    {quad_nf_odd                gilbert_quad         {w 1 nf 3}                                  "nf = 3 must be even"}
    {quad_nets_equal            gilbert_quad         {w 1 op X on X}                             "must differ"}
    {quad_w_missing             gilbert_quad         {l 0.5}                                     "parameter 'w' is missing"}
    {quad_garbled_odd_dict      gilbert_quad         {w 1 l}                                     "must be a dict"}
    {mim_draws_at_w_min         mim_array            {w 2}                                       draws}
    {mim_w_just_under_min       mim_array            {w 1.995}                                   "under its minimum 2 um"}
    {mim_w_just_over_max        mim_array            {w 30.005}                                  "over the kit's 30 um unit"}
    {mim_draws_ratio            mim_array            {w 2 units_a 2 units_b 1}                   draws}
    {mim_no_symmetric_order     mim_array            {w 2 units_a 1 units_b 1}                   "no symmetric order"}
    {mim_rows_not_whole         mim_array            {w 2 units_a 5 cols 2}                      "do not fill whole rows"}
    {mim_nets_equal             mim_array            {w 2 units_b 2 a X b X}                     "must differ"}
    {mim_device_nfet            mim_array            {w 2 device sky130_fd_pr__nfet_g5v0d10v5}   "this primitive draws only mim"}
    {res_draws_at_l_min         res_array            {l 0.51}                                    draws}
    {res_l_just_under_min       res_array            {l 0.505}                                   "under its minimum 0.51 um"}
    {res_draws_wide             res_array            {device sky130_fd_pr__res_xhigh_po_5p73 l 1 units_a 2}  draws}
    {res_no_symmetric_order     res_array            {l 1 units_a 1 units_b 1}                   "no symmetric order"}
    {res_nets_equal             res_array            {l 1 a1 X b2 X}                             "must differ"}
    {res_device_nfet            res_array            {l 1 device sky130_fd_pr__nfet_g5v0d10v5}   "this primitive draws only res_xhigh, res_high"}
    {res_draws_xhigh_po         res_array            {device sky130_fd_pr__res_xhigh_po_5p73 l 2.63 units_a 16 units_b 2 rows 2 bus_w 4}  draws}
    {res_draws_high_po          res_array            {device sky130_fd_pr__res_high_po_5p73 l 2.63 units_a 16 units_b 2 rows 2 bus_w 4}  draws}
    {res_draws_high_po_narrow   res_array            {device sky130_fd_pr__res_high_po_0p35 l 0.51}  draws}
    {res_device_high_po_nokit   res_array            {l 1 device sky130_fd_pr__res_high_po_1p00}  "unknown device 'sky130_fd_pr__res_high_po_1p00'"}
    {res_l_missing              res_array            {units_a 2}                                 "parameter 'l' is missing"}
    {res_draws_rows             res_array            {device sky130_fd_pr__res_xhigh_po_5p73 l 1 units_a 4 units_b 2 rows 2}  draws}
    {res_rows_uneven            res_array            {l 1 units_a 3 units_b 2 rows 2}            "do not share out over 2 rows"}
    {res_rows_odd_both          res_array            {l 1 units_a 2 units_b 2 rows 2}            "no symmetric order"}
    {res_rows_over_max          res_array            {l 1 rows 9}                                "outside 1 to 8"}
    {res_draws_parallel_pair    res_array            {l 1 units_a 2 units_b 2}                   draws}
    {res_draws_series_pair      res_array            {l 1 units_a 2 units_b 2 series 2}          draws}
    {res_draws_one_a_side       res_array            {l 1 units_a 1 units_b 1 series 2}          draws}
    {res_one_a_side_odd_series  res_array            {l 1 units_a 1 units_b 1 series 3}          "no symmetric order"}
    {res_draws_series_odd       res_array            {l 1 units_a 2 units_b 1 series 3}          draws}
    {res_draws_series_rows      res_array            {l 1 units_a 3 units_b 3 series 2 rows 3}   draws}
    {res_series_rows_uneven     res_array            {l 1 units_a 1 units_b 1 series 2 rows 2}   "do not share out over 2 rows"}
    {res_draws_series_max       res_array            {l 0.51 series 16}                          draws}
    {res_series_just_over_max   res_array            {l 1 series 17}                             "outside 1 to 16"}
    {res_series_just_under_min  res_array            {l 1 series 0}                              "outside 1 to 16"}
    {res_series_not_integer     res_array            {l 1 series 1.5}                            "is not an integer"}
    {route_draws_straight       diff_route           {path {0 0 10 0}}                           draws}
    {route_draws_u              diff_route           {path {0 0 20 0 20 12 0 12}}                draws}
    {route_path_one_point       diff_route           {path {0 0}}                                "not a list of two or more points"}
    {route_path_odd             diff_route           {path {0 0 10}}                             "not a list of two or more points"}
    {route_path_not_number      diff_route           {path {0 0 ten 0}}                          "holds 'ten', not a number of um"}
    {route_diagonal             diff_route           {path {0 0 10 10}}                          "neither along x nor along y"}
    {route_segment_short        diff_route           {path {0 0 9.995 0}}                        "under 10 um"}
    {route_w_just_under_min     diff_route           {path {0 0 10 0} w 0.395}                   "under its minimum 0.4 um"}
    {route_nets_equal           diff_route           {path {0 0 10 0} plus X minus X}            "must differ"}
}
