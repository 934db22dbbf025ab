# EFMIR row template for sky130_fd_sc_hs rows, and drawing helpers for the cell sources

namespace eval efmir {
    # hs row and site
    variable row_height 3.33
    variable site 0.48

    # rails
    variable met1_rail_half 0.245
    variable li_rail_half 0.085
    variable mcon_offset 0.155

    # wells and implants
    variable nwell_bottom 1.66
    variable nwell_top 3.52
    variable nwell_overhang 0.19
    variable nsdm_bottom -0.19

    # device rows
    variable ndiff_bottom 0.35
    variable pdiff_top 2.98

    # rule values used by the drawing helpers
    variable contact 0.17
    variable diff_end_enclosure 0.04
    variable poly_endcap 0.13
    variable grid 0.05

    variable cell ""
    variable width 0
    variable contacts {}
}

proc efmir::um {value} {
    return [format "%.3fum" $value]
}

# Cell properties take lambda (0.01 um), not the internal grid that box values gives
proc efmir::lambda_box {x1 y1 x2 y2} {
    return [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 100)}}]
}

# Contacts are held back and painted by finish, because li1 or poly painted
# over a contact afterwards replaces it without a word.
proc efmir::rect {layer x1 y1 x2 y2} {
    variable contacts
    if {$layer in {ndiffc pdiffc pc mcon}} {
        lappend contacts [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# size table

proc efmir::read_sizes {path} {
    set sizes [dict create]
    set section ""
    set handle [open $path r]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} continue
        if {[regexp {^\[([A-Za-z0-9_]+)\]$} $line -> name]} {
            set section $name
            continue
        }
        if {[regexp {^([a-z_]+)\s*=\s*([0-9.]+)$} $line -> key value]} {
            if {$section eq ""} {
                error "$path:$number: size outside a section"
            }
            dict set sizes $section $key $value
            continue
        }
        if {[regexp {^([a-z_]+)\s*=\s*\[.*\]$} $line]} continue
        error "$path:$number: cannot read '$line'"
    }
    close $handle
    foreach name [dict keys $sizes] {
        foreach key {w l} {
            if {![dict exists $sizes $name $key]} {
                error "$path: \[$name\] has no $key"
            }
            set value [dict get $sizes $name $key]
            set steps [expr {$value / $efmir::grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                error "$path: \[$name\] $key = $value is off the $efmir::grid um grid"
            }
        }
    }
    return $sizes
}

proc efmir::size {sizes name key} {
    if {![dict exists $sizes $name $key]} {
        error "size table has no $name.$key"
    }
    return [dict get $sizes $name $key]
}

# cell frame: rails, well, implants and boundary

proc efmir::begin {name sites} {
    variable cell $name
    variable width [expr {$sites * $efmir::site}]
    variable row_height

    drc off
    load $name -silent
    select top cell
    erase *
    # Magic writes this box as BOUND (235/4). Its GDS style has no output
    # layer for prBndry (236/0), so our cells carry none.
    property FIXED_BBOX [lambda_box 0 0 $width $row_height]
    rails
    wells
}

proc efmir::rails {} {
    variable width
    variable row_height
    variable met1_rail_half
    variable li_rail_half
    variable mcon_offset

    foreach {net y} [list VGND 0 VPWR $row_height] {
        rect metal1 0 [expr {$y - $met1_rail_half}] $width [expr {$y + $met1_rail_half}]
        rect locali 0 [expr {$y - $li_rail_half}] $width [expr {$y + $li_rail_half}]
        for {set x $mcon_offset} {$x + 0.17 <= $width} {set x [expr {$x + $efmir::site}]} {
            rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        }
    }
}

proc efmir::wells {} {
    variable width
    variable row_height
    variable nwell_bottom
    variable nwell_top
    variable nwell_overhang
    variable nsdm_bottom

    rect nwell [expr {-$nwell_overhang}] $nwell_bottom [expr {$width + $nwell_overhang}] $nwell_top

    # Full-width implant bands, because Magic's own implant growth leaves
    # islands that fail nsdm.1 and psdm.1 against the hs tap cell.
    property MASKHINTS_NSDM [lambda_box 0 $nsdm_bottom $width $nwell_bottom]
    property MASKHINTS_PSDM [lambda_box 0 $nwell_bottom $width $nwell_top]
    property MASKHINTS_STDCELL [lambda_box 0 0 $width $row_height]
    property LEFclass CORE
    property LEFsite unit
    property LEFsymmetry "X Y"
}

# ports

proc efmir::pin {net layer x1 y1 x2 y2 index {class inout} {use signal}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $index
    port $net class $class
    port $net use $use
}

# The rail pins cover the half of each rail inside the cell
proc efmir::rail_pins {vpwr_index vgnd_index} {
    variable width
    variable row_height
    variable met1_rail_half
    pin VPWR metal1 0 [expr {$row_height - $met1_rail_half}] $width $row_height $vpwr_index inout power
    pin VGND metal1 0 0 $width $met1_rail_half $vgnd_index inout ground
}

# devices
#
# A diffusion strip is a list of items from left to right at fixed x centres:
# {c X} is a contact column and {g X W L} a gate. Gates may differ in W. Each
# gate's diffusion reaches the centres of its two contacts, so a step in width
# falls on a contact, which takes the narrower width. The strip is aligned to
# the bottom of the n row or to the top of the p row.

proc efmir::strip_extent {kind w} {
    variable ndiff_bottom
    variable pdiff_top
    if {$kind eq "n"} {
        return [list $ndiff_bottom [expr {$ndiff_bottom + $w}]]
    }
    return [list [expr {$pdiff_top - $w}] $pdiff_top]
}

proc efmir::contact_width {items i} {
    set w 1e9
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
        if {$j >= 0 && $j < [llength $items] && [lindex $items $j 0] eq "g"} {
            set w [expr {min($w, [lindex $items $j 2])}]
        }
    }
    return $w
}

proc efmir::strip {kind items} {
    variable contact
    variable diff_end_enclosure
    variable poly_endcap

    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set diffc [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set count [llength $items]
    set end [expr {$contact / 2.0 + $diff_end_enclosure}]

    # diffusion and gates
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "g"} continue
        lassign $item - x w l
        if {$i == 0 || $i == $count - 1} {
            error "a strip must begin and end with a contact"
        }
        set x1 [lindex $items [expr {$i - 1}] 1]
        set x2 [lindex $items [expr {$i + 1}] 1]
        if {$i == 1} {
            set x1 [expr {$x1 - $end}]
        }
        if {$i == $count - 2} {
            set x2 [expr {$x2 + $end}]
        }
        lassign [strip_extent $kind $w] y1 y2
        rect $diff $x1 $y1 $x2 $y2
        rect poly [expr {$x - $l / 2.0}] [expr {$y1 - $poly_endcap}] [expr {$x + $l / 2.0}] [expr {$y2 + $poly_endcap}]
    }

    # contacts
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "c"} continue
        set x [lindex $item 1]
        lassign [strip_extent $kind [contact_width $items $i]] y1 y2
        rect locali [expr {$x - $contact / 2.0}] [expr {$y1 - 0.02}] [expr {$x + $contact / 2.0}] [expr {$y2 + 0.02}]
        rect $diffc [expr {$x - $contact / 2.0}] [expr {$y1 + 0.06}] [expr {$x + $contact / 2.0}] [expr {$y2 - 0.06}]
    }
}

# span of the li1 over a contact column of a strip of width w
proc efmir::contact_li {kind w} {
    lassign [strip_extent $kind $w] y1 y2
    return [list [expr {$y1 - 0.02}] [expr {$y2 + 0.02}]]
}

# Poly contact centred on (x, y). The poly pad is upright to keep 0.21 um from
# the next gate column; the li1 pad lies along the li1 line it joins.
proc efmir::poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# views

proc efmir::finish {} {
    variable cell
    variable contacts
    foreach item $contacts {
        lassign $item layer x1 y1 x2 y2
        box [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }
    set contacts {}
    select top cell
    file mkdir build/gds build/lef
    gds write build/gds/$cell.gds
    lef write build/lef/$cell.lef
    drop_well_obstructions build/lef/$cell.lef
    quit -noprompt
}

# Magic puts the nwell in the LEF's OBS. The hs technology LEF has no well
# layers, and OpenROAD then drops the whole OBS, so the router would run
# over the storage nodes. The wells stay in the GDS.
proc efmir::drop_well_obstructions {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set kept {}
    set well 0
    foreach line $lines {
        if {[regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} {
            set well [expr {$layer in {nwell pwell}}]
        } elseif {[regexp {^\s*END\M} $line]} {
            set well 0
        }
        if {!$well} {
            lappend kept $line
        }
    }

    set handle [open $path w]
    puts -nonewline $handle [join $kept "\n"]
    close $handle
}
