# efmir_nandsr_x1 layout, drawn from sizes.toml on the hs row template

set folder [file dirname [info script]]
source [file join $folder .. template.tcl]
source [file join $folder .. cross.tcl]

set sizes [efmir::read_sizes [file join $folder sizes.toml]]

efmir::begin efmir_nandsr_x1 $cross::width_sites
cross::draw $sizes {
    out_n out_n out_p out_p
    lower_n input_n lower_p input_p
    cross_n cross_n cross_p cross_p
    out_left QN out_right Q
    lower_left S_N lower_right R_N
    ports {S_N R_N Q QN VPWR VGND}
}
efmir::finish
