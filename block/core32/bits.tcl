# Bit table shared by pins.tcl and place.tcl

namespace eval core32 {
    # row, instance, width in sites, west output, east output ("-" for none)
    variable bits {
        0  nandsr0 10 nandsr_qn[0] nandsr_q[0]
        1  nandsr1 10 nandsr_qn[1] nandsr_q[1]
        2  nandsr2 10 nandsr_qn[2] nandsr_q[2]
        3  nandsr3 10 nandsr_qn[3] nandsr_q[3]
        4  nandsr4 10 nandsr_qn[4] nandsr_q[4]
        5  nandsr5 10 nandsr_qn[5] nandsr_q[5]
        6  nandsr6 10 nandsr_qn[6] nandsr_q[6]
        7  nandsr7 10 nandsr_qn[7] nandsr_q[7]
        8  latch0  10 latch_q[0]   latch_qb[0]
        9  latch1  10 latch_q[1]   latch_qb[1]
        10 latch2  10 latch_q[2]   latch_qb[2]
        11 latch3  10 latch_q[3]   latch_qb[3]
        12 latch4  10 latch_q[4]   latch_qb[4]
        13 latch5  10 latch_q[5]   latch_qb[5]
        14 latch6  10 latch_q[6]   latch_qb[6]
        15 latch7  10 latch_q[7]   latch_qb[7]
        16 stage0  15 -            -
        17 stage1  15 -            -
        18 stage2  15 -            -
        19 arbiter 16 arbiter_qn   arbiter_q
    }

    # inputs: port, offset from the column centre in um, die edge
    variable inputs {
        en           0.0  north
        s_n          -1.2 south
        r_n          1.2  south
        launch       2.4  north
        challenge[0] -2.4 north
        challenge[1] -3.6 north
        challenge[2] 3.6  north
    }

    # the widest cell, whose centre is the column's
    variable column_sites 10
}

proc core32::dbu {} {
    return [[ord::get_db_tech] getDbUnitsPerMicron]
}

# rows from the bottom up
proc core32::rows {} {
    return [lsort -command {apply {{a b} {
        expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
    }}} [[ord::get_db_block] getRows]]
}

# x, in DBU, of a cell of the given width that leaves equal room on both
# sides of the core. An odd number of spare sites puts the extra site east.
proc core32::column_x {sites} {
    set row [lindex [rows] 0]
    set site [[$row getSite] getWidth]
    set spare [expr {[$row getSiteCount] - $sites}]
    return [expr {[lindex [$row getOrigin] 0] + $spare / 2 * $site}]
}

proc core32::column_centre {} {
    variable column_sites
    set row [lindex [rows] 0]
    set site [[$row getSite] getWidth]
    return [expr {([column_x $column_sites] + $column_sites * $site / 2) / double([dbu])}]
}
