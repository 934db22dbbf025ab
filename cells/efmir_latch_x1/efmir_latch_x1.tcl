# efmir_latch_x1 layout, drawn from sizes.toml on the hs row template

set folder [file dirname [info script]]
source [file join $folder .. template.tcl]
source [file join $folder .. cross.tcl]

set sizes [efmir::read_sizes [file join $folder sizes.toml]]

efmir::begin efmir_latch_x1 $cross::width_sites
cross::draw $sizes {
    out_n out_n out_p out_p
    lower_n foot lower_p precharge
    cross_n pull_down cross_p pull_up
    equaliser equaliser
    out_left Q out_right QB
    lower_left EN lower_right EN
    ports {EN Q QB VPWR VGND}
}
efmir::finish
