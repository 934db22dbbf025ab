# efmir_arbstage_x1 layout, drawn from sizes.toml on the hs row template
#
# Mux a (output YA) is drawn in the left half and mux b (YB) is its mirror
# image, with A and B exchanged. Each mux is two tristate inverters into the
# node xa (xb) and an output inverter at the cell edge. The C inverter sits on
# the axis as two fingers. Gate columns of the left half:
#
#   n row   YA | out | VGND | A · cbar | xa | C ·      B | VGND | C | cbar
#   p row   YA | out | VPWR | A · C    | xa |    cbar · B | VPWR | C | cbar
#
# The enable columns carry C on one side and cbar on the other, so the
# pfet of the swap leg (cbar) is moved right of its nfet (C), and C crosses
# from the swap nfet to the pass pfet on a poly bridge. Four li1 tracks run
# across the cell: cbar (t1), the data lines (t2 and t3) and C (t4). The
# nodes xa and xb rise on met1.
#
# A data line that ran beside cbar all the way would speed up its own pass
# leg by the kick it gives cbar (0.8 ps on the extracted cell), so each data
# line runs on t2 through its own half and on t3 through the other. The two
# lines cross on the axis, where B bridges over A on met1, and a met1 pad on
# A's inner gate matches the bridge's capacitance. The bridge takes the axis,
# so the p drain of the C inverter reaches t1 by a met1 loop over the top.

set folder [file dirname [info script]]
source [file join $folder .. template.tcl]

set sizes [efmir::read_sizes [file join $folder sizes.toml]]

namespace eval arbstage {
    variable width_sites 15
    variable centre 3.60

    # left half, mirrored about centre
    variable x_out 0.26
    variable gate_out 0.475
    variable pad_out 0.68
    variable x_rail 0.80
    variable col_a 1.13
    variable x_pass 1.61
    variable x_node 1.825
    variable x_swap_n 2.04
    variable x_swap_p 2.46
    variable col_b 2.88
    variable x_rail_inner 3.12
    variable finger 3.36

    # B's met1 bridge over A on the axis, and cbar's loop down to t1
    variable bridge 0.34
    variable loop 1.39

    # A's pad sits right of its gate contact, so that a via1 landing on it
    # clears B's bridge leg by more than the met1 spacing. B's li1 runs on
    # past its gate by the same length to keep the lines matched.
    variable pad_shift 0.20
}

proc arbstage::mirror {x} {
    return [expr {2 * $arbstage::centre - $x}]
}

proc arbstage::via {x y} {
    efmir::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc arbstage::column {x y1 y2} {
    efmir::rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
}

proc arbstage::line {x1 x2 y} {
    efmir::rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc arbstage::draw {sizes} {
    variable centre
    variable x_out
    variable gate_out
    variable pad_out
    variable x_rail
    variable col_a
    variable x_pass
    variable x_node
    variable x_swap_n
    variable x_swap_p
    variable col_b
    variable x_rail_inner
    variable finger
    variable bridge
    variable loop
    variable pad_shift

    foreach name {mux_n mux_p out_n out_p} {
        set w($name) [efmir::size $sizes $name w]
        set l [efmir::size $sizes $name l]
        if {$l != 0.15} {
            error "this floorplan is drawn for L = 0.15 um only, not $l ($name)"
        }
    }

    # li1 tracks: t1 clears the n contacts and keeps its poly contacts
    # 0.19 um from ndiff (licon.14)
    set t1 [expr {$efmir::ndiff_bottom + $w(mux_n) + 0.28}]
    set t2 [expr {$t1 + 0.34}]
    set t3 [expr {$t2 + 0.34}]
    set t4 [expr {$t3 + 0.34}]
    set middle [expr {($t1 + $t4) / 2.0}]

    # Poly contacts on t4 keep 0.235 um from pdiff (licon.9 with psdm.5a),
    # and t4 keeps 0.17 um of li1 from the p contacts it passes.
    foreach name {mux_p out_p} {
        if {$t4 + 0.32 > $efmir::pdiff_top - $w($name) + 1e-6} {
            error "$name w = $w($name) leaves no room for the poly contacts on t4 at y = $t4"
        }
    }

    set out_right [mirror $x_out]

    # diffusion strips, one row each across the cell
    foreach {kind suffix swap} {n n x_swap_n p p x_swap_p} {
        set x_swap [set $swap]
        set half [list \
            [list c $x_out] [list g $gate_out $w(out_$suffix) 0.15] [list c $x_rail] \
            [list g $col_a $w(mux_$suffix) 0.15] [list g $x_pass $w(mux_$suffix) 0.15] [list c $x_node] \
            [list g $x_swap $w(mux_$suffix) 0.15] [list g $col_b $w(mux_$suffix) 0.15] [list c $x_rail_inner] \
            [list g $finger $w(mux_$suffix) 0.15]]
        set items [concat $half [list [list c $centre]]]
        foreach item [lreverse $half] {
            lset item 1 [mirror [lindex $item 1]]
            lappend items $item
        }
        efmir::strip $kind $items
    }

    set n_top [expr {$efmir::ndiff_bottom + 0.1}]
    set p_bottom [expr {$efmir::pdiff_top - 0.1}]
    lassign [efmir::contact_li n $w(out_n)] n_li_bottom -
    lassign [efmir::contact_li p $w(out_p)] - p_li_top

    foreach side {left right} {
        if {$side eq "left"} {
            set m {x {return $x}}
        } else {
            set m {x {return [arbstage::mirror $x]}}
        }

        # gate columns through the middle of the cell
        foreach x [list $gate_out $col_a $col_b $finger] {
            column [apply $m $x] $n_top $p_bottom
        }
        column [apply $m $x_pass] $n_top $t1
        column [apply $m $x_pass] $t4 $p_bottom
        column [apply $m $x_swap_n] $n_top [expr {$t4 + 0.075}]
        column [apply $m $x_swap_p] $t1 $p_bottom

        # C bridge from the swap nfet to the pass pfet, and the output gate's
        # contact beside its column, clear of the output li1
        set span [list [apply $m $x_pass] [apply $m [expr {$x_swap_n + 0.075}]]]
        efmir::rect poly [::tcl::mathfunc::min {*}$span] [expr {$t4 - 0.075}] [::tcl::mathfunc::max {*}$span] [expr {$t4 + 0.075}]
        set stub [list [apply $m $gate_out] [apply $m $pad_out]]
        efmir::rect poly [::tcl::mathfunc::min {*}$stub] [expr {$t4 - 0.075}] [::tcl::mathfunc::max {*}$stub] [expr {$t4 + 0.075}]

        # output, from the n contact to the p contact
        set x [apply $m $x_out]
        efmir::rect locali [expr {$x - 0.085}] $n_li_bottom [expr {$x + 0.085}] $p_li_top

        # rail contacts down to VGND and up to VPWR
        foreach {x n_w p_w} [list \
            $x_rail [expr {min($w(out_n), $w(mux_n))}] [expr {min($w(out_p), $w(mux_p))}] \
            $x_rail_inner $w(mux_n) $w(mux_p)] {
            set x [apply $m $x]
            lassign [efmir::contact_li n $n_w] - top
            lassign [efmir::contact_li p $p_w] bottom -
            efmir::rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $top
            efmir::rect locali [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $efmir::row_height
        }

        # The node of each mux joins its n and p contacts on met1 and runs to
        # the output gate along the middle of the track stack, where it sees
        # A and B alike.
        set x [apply $m $x_node]
        set n_via [expr {$efmir::ndiff_bottom + $w(mux_n) / 2.0}]
        set p_via [expr {$efmir::pdiff_top - $w(mux_p) / 2.0}]
        efmir::rect metal1 [expr {$x - 0.115}] [expr {$n_via - 0.145}] [expr {$x + 0.115}] [expr {$p_via + 0.145}]
        via $x $n_via
        via $x $p_via
        set pad [apply $m $pad_out]
        set ends [list [expr {$pad - 0.115}] [expr {$pad + 0.115}] [expr {$x - 0.115}] [expr {$x + 0.115}]]
        efmir::rect metal1 [::tcl::mathfunc::min {*}$ends] [expr {$middle - 0.07}] [::tcl::mathfunc::max {*}$ends] [expr {$middle + 0.07}]
        efmir::rect metal1 [expr {$pad - 0.115}] [expr {$middle - 0.07}] [expr {$pad + 0.115}] [expr {$t4 + 0.145}]
        via $pad $t4
    }

    # The C inverter's fingers share one gate bridge on t4
    efmir::rect poly [expr {$finger - 0.075}] [expr {$t4 - 0.075}] [expr {[mirror $finger] + 0.075}] [expr {$t4 + 0.075}]

    # li1 tracks of cbar and C
    set track_ends [list [expr {$x_pass - 0.165}] [expr {[mirror $x_pass] + 0.165}]]
    line {*}$track_ends $t1
    line {*}$track_ends $t4

    # A: t2 to the axis, up to t3, on to its gate in mux b
    set a_left [list [expr {$col_a - 0.165}] [expr {$centre + 0.085}]]
    line {*}$a_left $t2
    efmir::rect locali [expr {$centre - 0.085}] [expr {$t2 - 0.085}] [expr {$centre + 0.085}] [expr {$t3 + 0.085}]
    set a_pad [expr {[mirror $col_b] + $pad_shift}]
    line [expr {$centre - 0.085}] [expr {$a_pad + 0.085}] $t3

    # B: t3 from its gate in mux a, over A on met1, t2 through mux b
    set b_left [list [expr {$col_b - $pad_shift - 0.085}] [expr {$centre - $bridge + 0.085}]]
    line {*}$b_left $t3
    line [expr {$centre + $bridge - 0.085}] [expr {[mirror $col_a] + 0.165}] $t2
    set left [expr {$centre - $bridge}]
    set right [expr {$centre + $bridge}]
    efmir::rect metal1 [expr {$left - 0.115}] [expr {$middle - 0.07}] [expr {$right + 0.115}] [expr {$middle + 0.07}]
    efmir::rect metal1 [expr {$left - 0.115}] [expr {$middle - 0.07}] [expr {$left + 0.115}] [expr {$t3 + 0.145}]
    efmir::rect metal1 [expr {$right - 0.115}] [expr {$t2 - 0.145}] [expr {$right + 0.115}] [expr {$middle + 0.07}]
    via $left $t3
    via $right $t2

    # cbar: the n drain reaches t1 on li1; the p drain loops over the top on
    # met1 and comes down to t1 on both sides, crossing A and B alike
    lassign [efmir::contact_li n $w(mux_n)] n_bottom -
    efmir::rect locali [expr {$centre - 0.085}] $n_bottom [expr {$centre + 0.085}] [expr {$t1 + 0.085}]
    set p_via [expr {$efmir::pdiff_top - $w(mux_p) / 2.0}]
    via $centre $p_via
    efmir::rect metal1 [expr {$centre - $loop - 0.115}] [expr {$p_via - 0.145}] [expr {$centre + $loop + 0.115}] [expr {$p_via + 0.145}]
    foreach x [list [expr {$centre - $loop}] [expr {$centre + $loop}]] {
        efmir::rect metal1 [expr {$x - 0.115}] [expr {$t1 - 0.145}] [expr {$x + 0.115}] $p_via
        via $x $t1
    }

    # A's pad, to match the capacitance of B's bridge
    efmir::rect metal1 [expr {$a_pad - 0.115}] [expr {$t3 - 0.185}] [expr {$a_pad + 0.115}] [expr {$t3 + 0.185}]
    via $a_pad $t3

    # poly contacts
    foreach x [list $x_pass $x_swap_p] {
        efmir::poly_contact $x $t1
        efmir::poly_contact [mirror $x] $t1
    }
    foreach x [list $pad_out $x_pass $finger] {
        efmir::poly_contact $x $t4
        efmir::poly_contact [mirror $x] $t4
    }
    efmir::poly_contact $col_a $t2
    efmir::poly_contact [mirror $col_a] $t2
    efmir::poly_contact $col_b $t3
    efmir::poly_contact [mirror $col_b] $t3

    # pins, in the schematic's port order
    set top [expr {$p_li_top - 0.1}]
    set bottom [expr {$n_li_bottom + 0.1}]
    efmir::pin A locali [lindex $a_left 0] [expr {$t2 - 0.085}] [lindex $a_left 1] [expr {$t2 + 0.085}] 1 input
    efmir::pin B locali [lindex $b_left 0] [expr {$t3 - 0.085}] [lindex $b_left 1] [expr {$t3 + 0.085}] 2 input
    efmir::pin C locali [lindex $track_ends 0] [expr {$t4 - 0.085}] [lindex $track_ends 1] [expr {$t4 + 0.085}] 3 input
    efmir::pin YA locali [expr {$x_out - 0.085}] $bottom [expr {$x_out + 0.085}] $top 4 output
    efmir::pin YB locali [expr {$out_right - 0.085}] $bottom [expr {$out_right + 0.085}] $top 5 output
    efmir::rail_pins 6 7
}

efmir::begin efmir_arbstage_x1 $arbstage::width_sites
arbstage::draw $sizes
efmir::finish
