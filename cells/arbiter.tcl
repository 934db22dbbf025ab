# NAND arbiter with a Seitz filter on each storage node and a two-inverter
# buffer behind each filter, for the arbiter cells
#
# Mirror-symmetric 16-site floorplan. The left half, with gate columns d
# (drive inverter), i (inner inverter), c1 (filter, gated by the right
# node), c2 (input) and c3 (cross, gated by the right node):
#
#   n row   pin | d | VGND | i | inner |  | filter | c1 | VGND   | c2 | mid  | c3 | node
#   p row   pin | d | VPWR | i | inner |  | filter | c1 | source | c2 | VPWR | c3 | node
#
# The buffer keeps the pin load off the storage nodes: the filter pfet
# takes its source from its own half's node and drives only the inner
# inverter's gate, so neither output's timing depends on the other output's
# load. The inner node reaches the drive gate on slot 3, and the filter node
# reaches the inner gate through a poly strap on slot 1 that runs under the
# inner node's li1 column to a contact on the filter column.
#
# Between the filter and the middle the floorplan is the earlier one. Only
# the gates cross the middle. Three li1 lines run between the rows: the
# right node to c1 and c3 on slot 1, the inputs on slot 2 and the left node
# to c5 and c7 on slot 3. Each input pad then lies next to the opposite
# node's line and clear of its own node's wiring, alike on both sides, so
# the two inputs couple into the race equally. For the same reason the
# source contact joins its node on met1 over the p row: an li1 tie between
# the rows would run beside one input pad only. Pads of neighbouring
# columns on neighbouring slots need columns 0.48 um apart, and the source
# contact and the buffer's rail contact sit 0.325 um or more from both their
# gates so that the strip may step in width there (poly.7). The two node
# contacts in the middle are 0.56 um apart.

namespace eval arbiter {
    variable width_sites 16
    variable centre 3.84

    # column and contact centres of the left half, mirrored about centre
    variable x_pin 0.26
    variable cd 0.475
    variable pad_d 0.68
    variable x_rail 0.80
    variable ci 1.125
    variable x_inner 1.34
    variable pad_i 1.76
    variable x_out 1.965
    variable c1 2.18
    variable pad_c1 2.385
    variable x_source 2.525
    variable c2 2.865
    variable x_mid 3.105
    variable c3 3.345
    variable xl 3.56

    # li1 slots between the rows
    variable slot1 1.27
    variable slot2 1.61
    variable slot3 1.95
}

proc arbiter::mirror {x} {
    return [expr {2 * $arbiter::centre - $x}]
}

proc arbiter::li_line {x1 x2 y} {
    efmir::rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc arbiter::li_column {x y1 y2} {
    efmir::rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# sizes: dict from efmir::read_sizes
# names: dict with keys drive_n, drive_p, inner_n, inner_p, filter_n,
#        filter_p, input_n, input_p, cross_n, cross_p (size-table entries),
#        pins out_left, out_right, input_left, input_right, and ports, the
#        schematic's port order
proc arbiter::draw {sizes names} {
    variable centre
    variable x_pin
    variable cd
    variable pad_d
    variable x_rail
    variable ci
    variable x_inner
    variable pad_i
    variable x_out
    variable c1
    variable x_source
    variable pad_c1
    variable c2
    variable x_mid
    variable c3
    variable xl
    variable slot1
    variable slot2
    variable slot3

    foreach key {drive_n drive_p inner_n inner_p filter_n filter_p input_n input_p cross_n cross_p} {
        set entry [dict get $names $key]
        set w($key) [efmir::size $sizes $entry w]
        set l [efmir::size $sizes $entry l]
        if {$l != 0.15} {
            error "this floorplan is drawn for L = 0.15 um only, not $l ($entry)"
        }
    }

    # The contact between the input and cross gates is too close to both for
    # a step in diffusion width (poly.7), so each row keeps them equal.
    foreach row {n p} {
        if {$w(input_$row) != $w(cross_$row)} {
            error "input_$row and cross_$row must be equal in this floorplan, not $w(input_$row) and $w(cross_$row)"
        }
    }

    set c5 [mirror $c3]
    set c6 [mirror $c2]
    set c7 [mirror $c1]
    set xr [mirror $xl]

    # devices, the right half in mirror order
    set buffer_n [list \
        [list c $x_pin] [list g $cd $w(drive_n) 0.15] [list c $x_rail] [list g $ci $w(inner_n) 0.15] [list c $x_inner]]
    set buffer_p [list \
        [list c $x_pin] [list g $cd $w(drive_p) 0.15] [list c $x_rail] [list g $ci $w(inner_p) 0.15] [list c $x_inner]]
    set n_left [list \
        [list c $x_out] [list g $c1 $w(filter_n) 0.15] [list c $x_source] \
        [list g $c2 $w(input_n) 0.15] [list c $x_mid] [list g $c3 $w(cross_n) 0.15] [list c $xl]]
    set p_left [list \
        [list c $x_out] [list g $c1 $w(filter_p) 0.15] [list c $x_source] \
        [list g $c2 $w(input_p) 0.15] [list c $x_mid] [list g $c3 $w(cross_p) 0.15] [list c $xl]]
    foreach {kind items} [list n $buffer_n p $buffer_p n $n_left p $p_left] {
        efmir::strip $kind $items
        set mirrored {}
        foreach item [lreverse $items] {
            lappend mirrored [lreplace $item 1 1 [mirror [lindex $item 1]]]
        }
        efmir::strip $kind $mirrored
    }

    # extents of the contact li1
    set n_top [lindex [efmir::contact_li n [expr {max($w(filter_n), $w(input_n), $w(cross_n))}]] 1]
    set n_bottom [lindex [efmir::contact_li n 0] 0]
    set p_top [lindex [efmir::contact_li p 0] 1]
    set mid_bottom [lindex [efmir::contact_li p [expr {min($w(input_p), $w(cross_p))}]] 0]

    foreach x [list $x_pin $x_inner $x_out] {
        li_column $x $n_bottom $p_top
        li_column [mirror $x] $n_bottom $p_top
    }
    set buffer_top [lindex [efmir::contact_li n [expr {min($w(drive_n), $w(inner_n))}]] 1]
    set buffer_bottom [lindex [efmir::contact_li p [expr {min($w(drive_p), $w(inner_p))}]] 0]
    foreach x [list $x_rail [mirror $x_rail]] {
        li_column $x 0 $buffer_top
        li_column $x $buffer_bottom $efmir::row_height
    }
    foreach x [list $x_source [mirror $x_source]] {
        li_column $x 0 $n_top
    }
    foreach x [list $x_mid [mirror $x_mid]] {
        li_column $x $mid_bottom $efmir::row_height
    }

    # gate columns through the middle of the cell
    foreach x [list $cd $ci $c1 $c2 $c3 $c5 $c6 $c7 [mirror $ci] [mirror $cd]] {
        efmir::rect poly [expr {$x - 0.075}] [expr {$efmir::ndiff_bottom + 0.1}] [expr {$x + 0.075}] [expr {$efmir::pdiff_top - 0.1}]
    }

    # buffers: the inner node to the drive gate on slot 3, and the filter
    # node to the inner gate by a poly strap on slot 1 under the inner column
    foreach {d pd i pi xi} [list $cd $pad_d $ci $pad_i $x_inner \
                                [mirror $cd] [mirror $pad_d] [mirror $ci] [mirror $pad_i] [mirror $x_inner]] {
        efmir::rect poly [expr {min($d, $pd) - 0.075}] [expr {$slot3 - 0.075}] [expr {max($d, $pd) + 0.075}] [expr {$slot3 + 0.075}]
        efmir::rect poly [expr {min($i, $pi) - 0.075}] [expr {$slot1 - 0.075}] [expr {max($i, $pi) + 0.075}] [expr {$slot1 + 0.075}]
    }
    li_line [expr {$pad_d - 0.165}] [expr {$x_inner + 0.085}] $slot3
    li_line [expr {[mirror $x_inner] - 0.085}] [expr {[mirror $pad_d] + 0.165}] $slot3

    # c1 and c7 are contacted beside their columns, clear of the outputs
    efmir::rect poly [expr {$c1 - 0.075}] [expr {$slot1 - 0.075}] $pad_c1 [expr {$slot1 + 0.075}]
    efmir::rect poly [mirror $pad_c1] [expr {$slot3 - 0.075}] [expr {$c7 + 0.075}] [expr {$slot3 + 0.075}]

    # the right node to c1 and c3, the left node to c5 and c7
    li_line [expr {$pad_c1 - 0.165}] [expr {$xr + 0.085}] $slot1
    li_line [expr {$xl - 0.085}] [expr {[mirror $pad_c1] + 0.165}] $slot3

    # storage nodes on met1, from the n row to the p row and over to the source contact
    set n_via [expr {$efmir::ndiff_bottom + $w(cross_n) / 2.0}]
    set p_via [expr {$efmir::pdiff_top - $w(cross_p) / 2.0}]
    foreach {x y source} [list $xl $slot3 $x_source $xr $slot1 [mirror $x_source]] {
        efmir::rect metal1 [expr {$x - 0.115}] [expr {$n_via - 0.145}] [expr {$x + 0.115}] [expr {$p_via + 0.145}]
        efmir::rect metal1 [expr {min($x, $source) - 0.115}] [expr {$p_via - 0.145}] [expr {max($x, $source) + 0.115}] [expr {$p_via + 0.145}]
        foreach {xv yv} [list $x $n_via $x $y $x $p_via $source $p_via] {
            efmir::rect mcon [expr {$xv - 0.085}] [expr {$yv - 0.085}] [expr {$xv + 0.085}] [expr {$yv + 0.085}]
        }
    }

    # poly contacts last
    foreach x [list $pad_d [mirror $pad_d]] {
        efmir::poly_contact $x $slot3
    }
    foreach x [list $pad_i [mirror $pad_i]] {
        efmir::poly_contact $x $slot1
    }
    efmir::poly_contact $pad_c1 $slot1
    efmir::poly_contact $c2 $slot2
    efmir::poly_contact $c3 $slot1
    efmir::poly_contact $c5 $slot3
    efmir::poly_contact $c6 $slot2
    efmir::poly_contact [mirror $pad_c1] $slot3

    # pins, numbered in the schematic's port order
    set order [dict get $names ports]
    foreach {key x} [list out_left $x_pin out_right [mirror $x_pin]] {
        set net [dict get $names $key]
        efmir::pin $net locali [expr {$x - 0.085}] [expr {$n_bottom + 0.1}] [expr {$x + 0.085}] [expr {$p_top - 0.1}] [port_index $order $net] output
    }
    foreach {key x} [list input_left $c2 input_right $c6] {
        set net [dict get $names $key]
        efmir::pin $net locali [expr {$x - 0.165}] [expr {$slot2 - 0.085}] [expr {$x + 0.165}] [expr {$slot2 + 0.085}] [port_index $order $net] input
    }
    efmir::rail_pins [port_index $order VPWR] [port_index $order VGND]
}

proc arbiter::port_index {order net} {
    set index [lsearch -exact $order $net]
    if {$index < 0} {
        error "port $net is not in the port order '$order'"
    }
    return [expr {$index + 1}]
}
