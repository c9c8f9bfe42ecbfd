namespace eval kawlay::plan {
    # cap_mim_m3_1 units, in nm
    variable mim_bottom 200
    variable mim_contact 200
    variable mim_top 100
    variable mim_strap 1000
    # capm.11 keeps metal3 of another net 1.34 um from a cap
    variable mim_clear 1340
    # two clearances and a 0.32 um metal3 lane fit between two dummies
    variable mim_gap 3000
    variable mim_gap_bare 1200
}

proc kawlay::plan::mim_unit {x y w l} {
    variable mim_contact
    variable mim_top
    return [list \
            [list mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]] \
            [list mimcc [expr {$x + $mim_contact}] [expr {$y + $mim_contact}] \
                    [expr {$x + $w - $mim_contact}] [expr {$y + $l - $mim_contact}]] \
            [list metal4 [expr {$x + $mim_top}] [expr {$y + $mim_top}] \
                    [expr {$x + $w - $mim_top}] [expr {$y + $l - $mim_top}]]]
}

# Units at a fixed pitch, the lower left cap at the origin. The active block
# shares one metal3 plate, its top plates are strapped on metal4, and both
# leave the ring through one gap of the bottom row (the lane), stacked.
proc kawlay::plan::mim {params} {
    variable mim_bottom
    variable mim_strap
    variable mim_clear
    variable mim_gap
    variable mim_gap_bare

    set w [expr {round([dict get $params w] * 1000)}]
    set l [expr {round([dict get $params l] * 1000)}]
    set nx [dict get $params nx]
    set ny [dict get $params ny]
    set ring [dict get $params dummy]
    set gap [expr {$ring ? $mim_gap : $mim_gap_bare}]
    set px [expr {$w + $gap}]
    set py [expr {$l + $gap}]
    set columns [expr {$nx + 2 * $ring}]
    set rows [expr {$ny + 2 * $ring}]
    # strap centres, kept on the grid
    set cx [expr {($w / 10) * 5}]
    set cy [expr {($l / 10) * 5}]
    set half [expr {$mim_strap / 2}]

    set shapes {}
    set tops {}
    set dummies {}
    set kinds {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set unit [mim_unit [expr {$i * $px}] [expr {$j * $py}] $w $l]
            lappend shapes {*}$unit
            set active [expr {$i >= $ring && $i < $columns - $ring && $j >= $ring && $j < $rows - $ring}]
            dict set kinds $i,$j $active
            if {$active} {
                lappend tops [lindex $unit 2]
            } else {
                lappend dummies [lindex $unit 2]
            }
        }
    }

    # bottom plate of the active block
    set ax0 [expr {$ring * $px}]
    set ay0 [expr {$ring * $py}]
    set ax1 [expr {($ring + $nx - 1) * $px + $w}]
    set ay1 [expr {($ring + $ny - 1) * $py + $l}]
    set sheet [list metal3 [expr {$ax0 - $mim_bottom}] [expr {$ay0 - $mim_bottom}] \
            [expr {$ax1 + $mim_bottom}] [expr {$ay1 + $mim_bottom}]]
    lappend shapes $sheet
    set bottoms [list $sheet]

    # the lane is the bottom row's gap left of the block's column nx / 2
    set lane [expr {$ring + $nx / 2}]
    set gap_x1 [expr {$lane * $px}]
    set gap_x0 [expr {$gap_x1 - $gap}]

    # neighbours joined on metal4, dummies also on metal3 with via3 between
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set x [expr {$i * $px}]
            set y [expr {$j * $py}]
            foreach {di dj} {1 0 0 1} {
                set next [expr {$i + $di}],[expr {$j + $dj}]
                if {![dict exists $kinds $next]} {
                    continue
                }
                set active [dict get $kinds $i,$j]
                if {$active != [dict get $kinds $next]} {
                    continue
                }
                if {$di == 1} {
                    if {$ring && $j == 0 && $i + 1 == $lane} {
                        continue
                    }
                    set strap [list metal4 [expr {$x + $w - $half}] [expr {$y + $cy - $half}] \
                            [expr {$x + $px + $half}] [expr {$y + $cy + $half}]]
                    set filler [list metal3 [expr {$x + $w}] [expr {$y - $mim_bottom}] \
                            [expr {$x + $px}] [expr {$y + $l + $mim_bottom}]]
                    set via [list via3 [expr {$x + $w + 300}] [expr {$y + $cy - $half + 100}] \
                            [expr {$x + $px - 300}] [expr {$y + $cy + $half - 100}]]
                } else {
                    set strap [list metal4 [expr {$x + $cx - $half}] [expr {$y + $l - $half}] \
                            [expr {$x + $cx + $half}] [expr {$y + $py + $half}]]
                    set filler [list metal3 [expr {$x - $mim_bottom}] [expr {$y + $l}] \
                            [expr {$x + $w + $mim_bottom}] [expr {$y + $py}]]
                    set via [list via3 [expr {$x + $cx - $half + 100}] [expr {$y + $l + 300}] \
                            [expr {$x + $cx + $half - 100}] [expr {$y + $py - 300}]]
                }
                lappend shapes $strap
                if {$active} {
                    lappend tops $strap
                } else {
                    lappend dummies $strap
                    lappend shapes $filler $via
                }
            }
        }
    }

    # dummy bottom plates, joined by the fillers into the ring's metal3
    if {$ring} {
        for {set j 0} {$j < $rows} {incr j} {
            for {set i 0} {$i < $columns} {incr i} {
                if {[dict get $kinds $i,$j]} {
                    continue
                }
                set x [expr {$i * $px}]
                set y [expr {$j * $py}]
                lappend shapes [list metal3 [expr {$x - $mim_bottom}] [expr {$y - $mim_bottom}] \
                        [expr {$x + $w + $mim_bottom}] [expr {$y + $l + $mim_bottom}]]
            }
        }

        # lane: metal3 held off both dummies by capm.11, metal4 centred over it
        set bottom_lane [list metal3 [expr {$gap_x0 + $mim_clear}] -$mim_bottom [expr {$gap_x1 - $mim_clear}] $ay0]
        lappend shapes $bottom_lane
        set bottoms [linsert $bottoms 0 $bottom_lane]
        set mid [expr {$gap_x1 - $gap / 2}]
        set top_y [expr {$ay0 + $cy + $half}]
        set top_lane [list metal4 [expr {$mid - $half}] -$mim_bottom [expr {$mid + $half}] $top_y]
        lappend shapes $top_lane
        set tops [linsert $tops 0 $top_lane]

        # A lane left of the block turns in under its first unit. The turn
        # overlaps the plate by 0.3 um in y, because Magic's width check
        # reaches round the inner corners.
        if {$lane == $ring} {
            set jog [list metal3 [expr {$gap_x0 + $mim_clear}] [expr {$ay0 - $gap + $mim_clear}] $gap_x1 [expr {$ay0 + 100}]]
            lappend shapes $jog
            lappend bottoms $jog
            set arm [list metal4 [expr {$mid - $half}] [expr {$top_y - $mim_strap}] [expr {$gap_x1 + $half}] $top_y]
            lappend shapes $arm
            lappend tops $arm
        }
    }
    set pins [dict create top $tops bottom $bottoms]
    set lane_x {}
    if {$ring} {
        dict set pins [dict get $params dnet] $dummies
        set lane_x [list $gap_x0 $gap_x1]
    }

    set count [expr {$columns * $rows - $nx * $ny}]
    return [dict create shapes $shapes pins $pins pitch [list $px $py] gap $gap \
            lane $lane_x dummies $count]
}
