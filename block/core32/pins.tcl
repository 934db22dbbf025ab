# Pins mirror each other about the bit column

source [file join [file dirname [info script]] bits.tcl]

set die [[ord::get_db_block] getDieArea]
set die_width [expr {[$die dx] / double([core32::dbu])}]
set die_height [expr {[$die dy] / double([core32::dbu])}]
set rows [core32::rows]

# Both outputs of a bit leave at the same height on opposite edges, on the
# met3 track nearest the middle of its row, so their routes match.
foreach {index instance sites west east} $core32::bits {
    if {$west eq "-"} continue
    set middle [expr {[lindex [[lindex $rows $index] getOrigin] 1] / double([core32::dbu]) + 1.665}]
    set y [format %.3f [expr {0.37 + 0.74 * round(($middle - 0.37) / 0.74)}]]
    place_pin -pin_name $west -layer met3 -location [list 0 $y] \
        -pin_size {0.8 0.3} -force_to_die_boundary
    place_pin -pin_name $east -layer met3 -location [list $die_width $y] \
        -pin_size {0.8 0.3} -force_to_die_boundary
}

# shared inputs on the nearest met2 track
foreach {port offset edge} $core32::inputs {
    set x [expr {[core32::column_centre] + $offset}]
    set x [format %.3f [expr {0.24 + 0.48 * round(($x - 0.24) / 0.48)}]]
    set y [expr {$edge eq "north" ? $die_height : 0}]
    place_pin -pin_name $port -layer met2 -location [list $x $y] \
        -pin_size {0.14 0.485} -force_to_die_boundary
}
