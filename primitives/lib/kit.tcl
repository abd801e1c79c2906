#------------------------------------------------------------------------------
# kit.tcl  sky130A devices and layout rule values
#------------------------------------------------------------------------------

namespace eval cesmo::kit {
    variable tech sky130A

    #-------------------------------------------------------- devices (um) ----
    variable devices {
        sky130_fd_pr__nfet_g5v0d10v5 {class nmos_hv  wmin 0.42 lmin 0.50}
        sky130_fd_pr__pfet_g5v0d10v5 {class pmos_hv  wmin 0.42 lmin 0.50}
        sky130_fd_pr__nfet_03v3_nvt  {class nmos_nvt wmin 0.42 lmin 0.50}
        sky130_fd_pr__cap_mim_m3_1   {class mim      wmin 2.00 lmin 2.00}
    }
    foreach wname {0p35 0p69 1p41 2p85 5p73} {
        dict set devices sky130_fd_pr__res_xhigh_po_$wname {class res_xhigh lmin 0.50}
        dict set devices sky130_fd_pr__res_high_po_$wname {class res_high lmin 0.50}
    }
    unset wname

    #---------------------------------------------------------- rules (um) ----
    variable rules [dict create]
    dict set rules licon         0.17  ;# licon.1
    dict set rules licon_diff    0.06  ;# licon.5c, used on all sides
    dict set rules licon_gate    0.06  ;# kit generator value
    dict set rules slot          0.29  ;# 0.06 + 0.17 + 0.06
    dict set rules poly_endcap   0.13  ;# poly.8
    dict set rules pc_to_diff    0.19  ;# kit generator value
    dict set rules pc_poly       0.08  ;# licon.8a
    dict set rules li_ext        0.08  ;# li.5, one direction
    dict set rules mcon_m1_x     0.06  ;# ct.4, one direction
    dict set rules mcon_m1_y     0.03
    dict set rules m1_min        0.14  ;# met1.1
    dict set rules m1_space      0.14  ;# met1.2
    dict set rules gate_line     0.12  ;# half width, 0.145 from a slot stripe at L = 0.5
    dict set rules via1          0.26  ;# via.1a + 2 via.4a, as Magic draws it
    dict set rules via1_m        0.03  ;# via.5a - via.4a, one direction
    dict set rules m2_space      0.14  ;# met2.2
    dict set rules via2          0.28  ;# via2.1a + 2 via2.4
    dict set rules via2_m2       0.045 ;# via2.4a - via2.4
    dict set rules via2_m3       0.025 ;# met3.4
    dict set rules m3_min        0.30  ;# met3.1
    dict set rules m3_space      0.30  ;# met3.2
    dict set rules mvdiff_ptap   0.37  ;# diff/tap.15b
    dict set rules ptap_nwell    0.13  ;# diff/tap.11
    dict set rules nwell_ntap    0.33  ;# diff/tap.19
    dict set rules tap_licon     0.12  ;# licon.7, one direction
    dict set rules nwell_dnw_out 0.40  ;# nwell.5a
    dict set rules nwell_dnw_in  1.03  ;# nwell.7
    dict set rules dnw_min       3.00  ;# dnwell.2

    #------------------------------------------------------------- lookups ----
    proc device_info {caller name} {
        variable devices
        if {![dict exists $devices $name]} {
            error "$caller: unknown device '$name': this kit (sky130A) offers\
                only [join [lsort [dict keys $devices]] {, }]"
        }
        return [dict get $devices $name]
    }

    proc rule {name} {
        variable rules
        return [dict get $rules $name]
    }
}
