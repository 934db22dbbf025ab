# Bits in the middle of their rows, fixed before global placement

source [file join [file dirname [info script]] bits.tcl]

set block [ord::get_db_block]
set rows [core32::rows]
foreach {index instance sites west east} $core32::bits {
    set row [lindex $rows $index]
    set x [expr {[core32::column_x $sites] / double([core32::dbu])}]
    set y [expr {[lindex [$row getOrigin] 1] / double([core32::dbu])}]
    place_inst -name $instance -location [list $x $y] \
        -orientation [$row getOrient] -status FIRM
}

# Taps are placed before this step, so check that none lies under a bit
foreach {index instance sites west east} $core32::bits {
    set box [[$block findInst $instance] getBBox]
    foreach inst [$block getInsts] {
        if {[$inst getName] eq $instance} continue
        set other [$inst getBBox]
        if {[$other xMin] < [$box xMax] && [$other xMax] > [$box xMin]
            && [$other yMin] < [$box yMax] && [$other yMax] > [$box yMin]} {
            error "core32: $instance overlaps [$inst getName]"
        }
    }
}

# The resizer leaves dont-touch nets alone. Supply nets stay unmarked,
# because global_connect skips a marked one.
foreach net [$block getNets] {
    if {[$net getSigType] eq "SIGNAL"} {
        $net setDoNotTouch 1
    }
}
