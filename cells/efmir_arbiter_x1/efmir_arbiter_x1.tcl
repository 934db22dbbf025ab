# efmir_arbiter_x1 layout, drawn from sizes.toml on the hs row template

set folder [file dirname [info script]]
source [file join $folder .. template.tcl]
source [file join $folder .. arbiter.tcl]

set sizes [efmir::read_sizes [file join $folder sizes.toml]]

efmir::begin efmir_arbiter_x1 $arbiter::width_sites
arbiter::draw $sizes {
    drive_n drive_n drive_p drive_p
    inner_n inner_n inner_p inner_p
    filter_n filter_n filter_p filter_p
    input_n input_n input_p input_p
    cross_n cross_n cross_p cross_p
    out_left QN out_right Q
    input_left A input_right B
    ports {A B Q QN VPWR VGND}
}
efmir::finish
