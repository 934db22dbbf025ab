# Cross-coupled pair with matched output inverters, shared by latch_x1 and nandsr_x1
#
# Both cells are the same mirror-symmetric 10-site floorplan. Seven gate
# columns c1 to c7, with c4 (the equaliser) only in the latch:
#
#   n row   out  | VGND | lower | mid | cross | node ‖ node | cross | mid | lower | VGND | out
#   p row   out  | VPWR ‖ node | lower | VPWR | cross | node [c4] node | cross | VPWR | lower | node ‖ VPWR | out
#
# The storage nodes run from the n row to the p row on met1 at xl and xr.
# li1 lines 0.34 um apart cross the middle of the cell. Pads of neighbouring
# columns on neighbouring lines need columns 0.48 um apart, and the c7 poly
# contact must clear the output pfet by 0.235 um (licon.9 with psdm.5a).
#
# In nandsr_x1 three lines cross: the left node at y_left, the inputs at
# y_lower and the right node at y_right. The left node's inner p contact
# reaches its line through a jog at y_jog and x_jog, and the right node
# carries the mirror image of that jog.
#
# In latch_x1 EN takes two lines, one below both nodes (y_en_low) and one
# above them (y_en_high), joined through the c2 and c6 gates. The left node
# lies next to the lower EN line and the right node next to the upper one,
# at the same spacing and over the same length, and the lower line screens
# both feet (tail_left, tail_right) from the node lines alike. The inner p
# contacts join their nodes on met1 over the p row, mirror images of each
# other. Two nodes that cross must sit on different lines, so the cell can
# never be an exact mirror image; this keeps the difference to the order of
# the lines.

namespace eval cross {
    variable width_sites 10
    variable centre 2.40

    # column and contact centres of the left half, mirrored about centre
    variable x_out_contact 0.26
    variable c1 0.475
    variable x_rail_p 0.69
    variable x_rail_n 0.95
    variable x_node_p 1.21
    variable c2 1.425
    variable x_mid 1.665
    variable c3 1.905
    variable xl 2.12
    variable pad_c1 0.68

    # li1 lines and their met1 tracks
    variable y_left 1.27
    variable y_lower 1.61
    variable y_right 1.95
    variable y_jog 2.0
    variable x_jog 0.80

    # latch_x1 lines, centred between the n and p contacts
    variable y_en_low 1.18
    variable y_latch_left 1.52
    variable y_latch_right 1.86
    variable y_en_high 2.20
}

proc cross::mirror {x} {
    return [expr {2 * $cross::centre - $x}]
}

# sizes: dict from efmir::read_sizes
# names: dict with keys out_n, out_p, lower_n, lower_p, cross_n, cross_p, equaliser
#        (the size-table entries), pins out_left, out_right, lower_left,
#        lower_right (lower_right equal to lower_left joins them into one pin),
#        and ports, the schematic's port order
proc cross::draw {sizes names} {
    variable centre
    variable x_out_contact
    variable c1
    variable x_rail_p
    variable x_rail_n
    variable x_node_p
    variable c2
    variable x_mid
    variable c3
    variable xl
    variable pad_c1
    variable y_lower
    variable y_left
    variable y_right
    variable y_jog
    variable x_jog
    variable y_en_low
    variable y_latch_left
    variable y_latch_right
    variable y_en_high

    set w_out_n [efmir::size $sizes [dict get $names out_n] w]
    set l_out_n [efmir::size $sizes [dict get $names out_n] l]
    set w_out_p [efmir::size $sizes [dict get $names out_p] w]
    set l_out_p [efmir::size $sizes [dict get $names out_p] l]
    set w_lower_n [efmir::size $sizes [dict get $names lower_n] w]
    set l_lower_n [efmir::size $sizes [dict get $names lower_n] l]
    set w_lower_p [efmir::size $sizes [dict get $names lower_p] w]
    set l_lower_p [efmir::size $sizes [dict get $names lower_p] l]
    set w_cross_n [efmir::size $sizes [dict get $names cross_n] w]
    set l_cross_n [efmir::size $sizes [dict get $names cross_n] l]
    set w_cross_p [efmir::size $sizes [dict get $names cross_p] w]
    set l_cross_p [efmir::size $sizes [dict get $names cross_p] l]
    set equaliser [dict exists $names equaliser]
    set joined [expr {[dict get $names lower_left] eq [dict get $names lower_right]}]
    if {$joined} {
        set y_lower $y_en_low
        set y_left $y_latch_left
        set y_right $y_latch_right
    }

    # Most contacts sit 0.215 um from their gate's centre, which leaves
    # licon.11 exactly 0.055 um at L = 0.15. The lower nfets have 0.24 um on
    # both sides, so they may take L = 0.20.
    foreach {l longest} [list $l_out_n 0.15 $l_out_p 0.15 $l_lower_n 0.20 $l_lower_p 0.15 $l_cross_n 0.15 $l_cross_p 0.15] {
        if {$l < 0.15 || $l > $longest} {
            error "this floorplan draws L from 0.15 to $longest um here, not $l"
        }
    }

    set c5 [mirror $c3]
    set c6 [mirror $c2]
    set c7 [mirror $c1]
    set xr [mirror $xl]

    # n row
    efmir::strip n [list \
        [list c $x_out_contact] [list g $c1 $w_out_n 0.15] [list c $x_rail_n] \
        [list g $c2 $w_lower_n $l_lower_n] [list c $x_mid] [list g $c3 $w_cross_n 0.15] [list c $xl]]
    efmir::strip n [list \
        [list c $xr] [list g $c5 $w_cross_n 0.15] [list c [mirror $x_mid]] \
        [list g $c6 $w_lower_n $l_lower_n] [list c [mirror $x_rail_n]] [list g $c7 $w_out_n 0.15] \
        [list c [mirror $x_out_contact]]]

    # p row
    efmir::strip p [list [list c $x_out_contact] [list g $c1 $w_out_p 0.15] [list c $x_rail_p]]
    efmir::strip p [list [list c [mirror $x_rail_p]] [list g $c7 $w_out_p 0.15] [list c [mirror $x_out_contact]]]
    set inner [list \
        [list c $x_node_p] [list g $c2 $w_lower_p 0.15] [list c $x_mid] [list g $c3 $w_cross_p 0.15] [list c $xl]]
    set inner_right [list \
        [list c $xr] [list g $c5 $w_cross_p 0.15] [list c [mirror $x_mid]] \
        [list g $c6 $w_lower_p 0.15] [list c [mirror $x_node_p]]]
    if {$equaliser} {
        set w_eq [efmir::size $sizes [dict get $names equaliser] w]
        set l_eq [efmir::size $sizes [dict get $names equaliser] l]
        if {$l_eq != 0.15} {
            error "this floorplan draws the equaliser at L = 0.15 um only, not $l_eq"
        }
        efmir::strip p [concat $inner [list [list g $centre $w_eq 0.15]] $inner_right]
    } else {
        efmir::strip p $inner
        efmir::strip p $inner_right
    }

    # The strips step their width at the mid contacts, 0.24 um from both
    # gates. The wider diffusion runs on to the contact's far edge to keep the
    # 0.25 um overhang of poly.7.
    foreach {kind w_lower w_cross} [list n $w_lower_n $w_cross_n p $w_lower_p $w_cross_p] {
        if {$w_lower == $w_cross} continue
        set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
        lassign [efmir::strip_extent $kind [expr {max($w_lower, $w_cross)}]] bottom top
        set reach [expr {($w_cross > $w_lower ? -1 : 1) * $efmir::contact / 2.0}]
        foreach {x side} [list $x_mid 1 [mirror $x_mid] -1] {
            set far [expr {$x + $side * $reach}]
            efmir::rect $diff [expr {min($x, $far)}] $bottom [expr {max($x, $far)}] $top
        }
    }

    # extents of the contact li1
    set n_w [expr {max($w_out_n, $w_lower_n, $w_cross_n)}]
    lassign [efmir::contact_li n $n_w] n_li_bottom n_li_top
    lassign [efmir::contact_li p $w_out_p] out_li_bottom out_li_top
    set inner_w [expr {max($w_lower_p, $w_cross_p)}]
    lassign [efmir::contact_li p $inner_w] inner_li_bottom inner_li_top

    # rails
    foreach x [list $x_rail_n [mirror $x_rail_n]] {
        efmir::rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $n_li_top
    }
    foreach x [list $x_rail_p [mirror $x_rail_p] $x_mid [mirror $x_mid]] {
        set bottom [expr {$x == $x_rail_p || $x == [mirror $x_rail_p] ? $out_li_bottom : $inner_li_bottom}]
        efmir::rect locali [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $efmir::row_height
    }

    # outputs: one li1 strip from the n contact to the p contact
    foreach x [list $x_out_contact [mirror $x_out_contact]] {
        efmir::rect locali [expr {$x - 0.085}] $n_li_bottom [expr {$x + 0.085}] $out_li_top
    }

    # gate columns through the middle of the cell
    foreach x [list $c1 $c2 $c3 $c5 $c6 $c7] {
        efmir::rect poly [expr {$x - 0.075}] [expr {$efmir::ndiff_bottom + 0.1}] [expr {$x + 0.075}] [expr {$efmir::pdiff_top - 0.1}]
    }
    if {$equaliser} {
        set y_equaliser [expr {$joined ? $y_en_high : $y_lower}]
        efmir::rect poly [expr {$centre - 0.075}] [expr {$y_equaliser - 0.165}] [expr {$centre + 0.075}] [expr {$efmir::pdiff_top - 0.1}]
    }

    # c1 and c7 are contacted beside their columns, clear of the output strips
    efmir::rect poly [expr {$c1 - 0.075}] [expr {$y_left - 0.075}] $pad_c1 [expr {$y_left + 0.075}]
    efmir::rect poly [mirror $pad_c1] [expr {$y_right - 0.075}] [expr {$c7 + 0.075}] [expr {$y_right + 0.075}]

    # li1 lines
    if {$joined} {
        foreach y [list $y_lower $y_en_high] {
            efmir::rect locali [expr {$c2 - 0.165}] [expr {$y - 0.085}] [expr {$c6 + 0.165}] [expr {$y + 0.085}]
        }
    }
    efmir::rect locali [expr {$pad_c1 - 0.165}] [expr {$y_left - 0.085}] [expr {$c5 + 0.165}] [expr {$y_left + 0.085}]
    efmir::rect locali [expr {$c3 - 0.165}] [expr {$y_right - 0.085}] [expr {[mirror $pad_c1] + 0.165}] [expr {$y_right + 0.085}]

    # storage nodes on met1 from the n row to the p row
    set node_w_p $w_cross_p
    if {$equaliser} {
        set node_w_p [expr {min($w_cross_p, $w_eq)}]
    }
    set n_via [expr {$efmir::ndiff_bottom + $w_cross_n / 2.0}]
    set p_via [expr {$efmir::pdiff_top - $node_w_p / 2.0}]

    # inner node contacts of the p row to their nodes
    if {$joined} {
        set p_tie [expr {$efmir::pdiff_top - $w_lower_p / 2.0}]
        set tie_bottom [expr {min($p_tie, $p_via) - 0.145}]
        set tie_top [expr {max($p_tie, $p_via) + 0.145}]
        efmir::rect metal1 [expr {$x_node_p - 0.115}] $tie_bottom [expr {$xl + 0.115}] $tie_top
        efmir::rect metal1 [expr {$xr - 0.115}] $tie_bottom [expr {[mirror $x_node_p] + 0.115}] $tie_top
        foreach x [list $x_node_p [mirror $x_node_p]] {
            efmir::rect mcon [expr {$x - 0.085}] [expr {$p_tie - 0.085}] [expr {$x + 0.085}] [expr {$p_tie + 0.085}]
        }
    } else {
        efmir::rect locali [expr {$x_node_p - 0.085}] [expr {$y_jog - 0.085}] [expr {$x_node_p + 0.085}] $inner_li_top
        efmir::rect locali [expr {$x_jog - 0.085}] [expr {$y_jog - 0.085}] [expr {$x_node_p + 0.085}] [expr {$y_jog + 0.085}]
        efmir::rect locali [expr {$x_jog - 0.085}] [expr {$y_left - 0.085}] [expr {$x_jog + 0.085}] [expr {$y_jog + 0.085}]
        efmir::rect locali [expr {[mirror $x_node_p] - 0.085}] [expr {$y_jog - 0.085}] [expr {[mirror $x_node_p] + 0.085}] $inner_li_top
        efmir::rect locali [expr {[mirror $x_node_p] - 0.085}] [expr {$y_jog - 0.085}] [expr {[mirror $x_jog] + 0.085}] [expr {$y_jog + 0.085}]
        efmir::rect locali [expr {[mirror $x_jog] - 0.085}] [expr {$y_left - 0.085}] [expr {[mirror $x_jog] + 0.085}] [expr {$y_jog + 0.085}]
    }
    foreach {x y} [list $xl $y_left $xr $y_right] {
        efmir::rect metal1 [expr {$x - 0.115}] [expr {$n_via - 0.145}] [expr {$x + 0.115}] [expr {$p_via + 0.145}]
        foreach yv [list $n_via $y $p_via] {
            efmir::rect mcon [expr {$x - 0.085}] [expr {$yv - 0.085}] [expr {$x + 0.085}] [expr {$yv + 0.085}]
        }
        efmir::rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # poly contacts last
    efmir::poly_contact $pad_c1 $y_left
    efmir::poly_contact $c2 $y_lower
    efmir::poly_contact $c3 $y_right
    efmir::poly_contact $c5 $y_left
    efmir::poly_contact $c6 $y_lower
    efmir::poly_contact [mirror $pad_c1] $y_right
    if {$joined} {
        efmir::poly_contact $c2 $y_en_high
        efmir::poly_contact $c6 $y_en_high
    }
    if {$equaliser} {
        efmir::poly_contact $centre $y_equaliser
    }

    # pins, numbered in the schematic's port order
    set order [dict get $names ports]
    set top [expr {$out_li_top - 0.1}]
    set bottom [expr {$n_li_bottom + 0.1}]
    foreach {key x} [list out_left $x_out_contact out_right [mirror $x_out_contact]] {
        set net [dict get $names $key]
        efmir::pin $net locali [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top [port_index $order $net] output
    }
    if {$joined} {
        set net [dict get $names lower_left]
        efmir::pin $net locali [expr {$c2 - 0.165}] [expr {$y_lower - 0.085}] [expr {$c6 + 0.165}] [expr {$y_lower + 0.085}] [port_index $order $net] input
    } else {
        foreach {key x} [list lower_left $c2 lower_right $c6] {
            set net [dict get $names $key]
            efmir::pin $net locali [expr {$x - 0.165}] [expr {$y_lower - 0.085}] [expr {$x + 0.165}] [expr {$y_lower + 0.085}] [port_index $order $net] input
        }
    }
    efmir::rail_pins [port_index $order VPWR] [port_index $order VGND]
}

proc cross::port_index {order net} {
    set index [lsearch -exact $order $net]
    if {$index < 0} {
        error "port $net is not in the port order '$order'"
    }
    return [expr {$index + 1}]
}
