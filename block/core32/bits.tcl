# Bit table shared by pins.tcl and place.tcl

namespace eval core32 {
    # row, instance, west output, east output
    variable bits {
        0  nandsr0 nandsr_qn[0] nandsr_q[0]
        1  nandsr1 nandsr_qn[1] nandsr_q[1]
        2  nandsr2 nandsr_qn[2] nandsr_q[2]
        3  nandsr3 nandsr_qn[3] nandsr_q[3]
        4  nandsr4 nandsr_qn[4] nandsr_q[4]
        5  nandsr5 nandsr_qn[5] nandsr_q[5]
        6  nandsr6 nandsr_qn[6] nandsr_q[6]
        7  nandsr7 nandsr_qn[7] nandsr_q[7]
        8  latch0  latch_q[0]   latch_qb[0]
        9  latch1  latch_q[1]   latch_qb[1]
        10 latch2  latch_q[2]   latch_qb[2]
        11 latch3  latch_q[3]   latch_qb[3]
        12 latch4  latch_q[4]   latch_qb[4]
        13 latch5  latch_q[5]   latch_qb[5]
        14 latch6  latch_q[6]   latch_qb[6]
        15 latch7  latch_q[7]   latch_qb[7]
    }

    # shared inputs: port, offset from the column centre in um, die edge
    variable inputs {
        en  0.0  north
        s_n -1.2 south
        r_n 1.2  south
    }

    # both row cells are 10 sites wide
    variable cell_sites 10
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

# x of the bit column, in DBU, that leaves equal room on both sides of the core
proc core32::column_x {} {
    variable cell_sites
    set row [lindex [rows] 0]
    set site [[$row getSite] getWidth]
    set spare [expr {[$row getSiteCount] - $cell_sites}]
    if {$spare % 2} {
        error "core32: the core needs an even number of spare sites, not $spare"
    }
    return [expr {[lindex [$row getOrigin] 0] + $spare / 2 * $site}]
}

proc core32::column_centre {} {
    variable cell_sites
    set row [lindex [rows] 0]
    set site [[$row getSite] getWidth]
    return [expr {([column_x] + $cell_sites * $site / 2) / double([dbu])}]
}
