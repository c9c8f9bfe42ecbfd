package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc mim_refusal {params} {
    catch {kawlay::params::mim $params} message
    return $message
}

proc mim_plan {params} {
    kawlay::plan::mim [kawlay::params::mim $params]
}

proc rects {shapes layer} {
    lmap shape [lsearch -all -inline -index 0 $shapes $layer] {lrange $shape 1 4}
}

# distance between two rectangles as Magic's spacing rules measure it
proc apart {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {max($dx, $dy)}]
}

# Least distance from metal3 of one net to a cap of the other (capm.11), over
# both pairings: the bottom plate to the dummy caps and the dummy metal3 to
# the active caps. Caps under a bottom plate are the active ones.
proc capm11 {plan} {
    set shapes [dict get $plan shapes]
    set bottoms [lmap shape [dict get $plan pins bottom] {lrange $shape 1 4}]
    set others {}
    foreach rect [rects $shapes metal3] {
        if {$rect ni $bottoms} {
            lappend others $rect
        }
    }
    set sheet [lindex [lsort -integer -decreasing -index 0 [lmap rect $bottoms {
        lassign $rect x0 y0 x1 y1
        list [expr {($x1 - $x0) * ($y1 - $y0)}] $rect
    }]] 0 1]
    set active {}
    set dummy {}
    foreach cap [rects $shapes mimcap] {
        if {[apart $cap $sheet] == 0} {
            lappend active $cap
        } else {
            lappend dummy $cap
        }
    }
    set least 1e9
    foreach {plates caps} [list $bottoms $dummy $others $active] {
        foreach plate $plates {
            foreach cap $caps {
                set least [expr {min($least, [apart $plate $cap])}]
            }
        }
    }
    return $least
}

proc off_grid {shapes} {
    set bad {}
    foreach shape $shapes {
        foreach value [lrange $shape 1 4] {
            if {$value % 5 != 0} {
                lappend bad $shape
                break
            }
        }
    }
    return $bad
}

# unit size
test mim-w-1 {2 um is accepted and just under refused} -body {
    list [dict get [kawlay::params::mim {w 2}] w] [mim_refusal {w 1.995}]
} -match glob -result {2 *parameter w = 1.995 is under the minimum of 2.000 um*}
test mim-w-2 {30 um is accepted and just over refused} -body {
    list [dict get [kawlay::params::mim {w 30}] w] [mim_refusal {w 30.005}]
} -match glob -result {30 *parameter w = 30.005 is over the maximum of 30.000 um*}
test mim-w-3 {a width off the grid is refused by name} -body {
    mim_refusal {w 2.0025}
} -match glob -result {kawlay::mim: parameter w = 2.0025 is off the 0.005 um grid}
test mim-w-4 {a missing or garbled width is refused} -body {
    list [mim_refusal {w {}}] [mim_refusal {w 10um}]
} -match glob -result {*parameter w = "" is not a number* *parameter w = "10um" is not a number*}
test mim-l-1 {l has the same range as w} -body {
    list [dict get [kawlay::params::mim {l 2}] l] [mim_refusal {l 1.995}] [mim_refusal {l 30.005}]
} -match glob -result {2 *parameter l = 1.995 is under the minimum of 2.000 um* *parameter l = 30.005 is over the maximum of 30.000 um*}

# array
test mim-nx-1 {no active column is refused by name} -body {
    mim_refusal {nx 0}
} -match glob -result {*parameter nx = 0 is under the minimum of 1*}
test mim-ny-1 {no active row is refused by name} -body {
    mim_refusal {ny 0}
} -match glob -result {*parameter ny = 0 is under the minimum of 1*}
test mim-nx-2 {16 columns are accepted and 17 refused} -body {
    list [dict get [kawlay::params::mim {nx 16}] nx] [mim_refusal {nx 17}]
} -match glob -result {16 *parameter nx = 17 is over the maximum of 16*}
test mim-nx-3 {a fractional count is refused} -body {
    mim_refusal {ny 1.5}
} -match glob -result {*parameter ny = "1.5" is not an integer*}
test mim-dummy-1 {the ring is on or off} -body {
    list [dict get [kawlay::params::mim {dummy 0}] dummy] [dict get [kawlay::params::mim {dummy yes}] dummy] \
            [mim_refusal {dummy 2ring}]
} -match glob -result {0 1 *parameter dummy = "2ring" is not a boolean*}
test mim-dnet-1 {the dummy net may not be a plate or a bad name} -body {
    list [dict get [kawlay::params::mim {dnet vss}] dnet] [mim_refusal {dnet top}] [mim_refusal {dnet 0v}]
} -match glob -result {vss *parameter dnet = "top" is not a valid net name* *parameter dnet = "0v" is not a valid net name*}
test mim-kit-1 {another kit is refused by name} -body {
    mim_refusal {kit nokit}
} -match glob -result {kawlay::mim: parameter kit = nokit is not supported*}
test mim-unknown-1 {an unknown parameter is refused by name} -body {
    mim_refusal {units 4}
} -match glob -result {*unknown parameter units*}
test mim-defaults-1 {defaults fill what is not given} -body {
    set params [kawlay::params::mim {}]
    lmap key {w l nx ny dummy dnet} {dict get $params $key}
} -result {10 10 1 1 1 gnd}

# geometry
test mim-plan-1 {units sit 3 um apart with the ring and 1.2 um without} -body {
    list [dict get [mim_plan {w 4 l 6}] pitch] [dict get [mim_plan {w 4 l 6 dummy 0}] pitch]
} -result {{7000 9000} {5200 7200}}
test mim-plan-2 {w is the side along x and l along y, in both orders} -body {
    list [lindex [rects [dict get [mim_plan {w 4 l 6 dummy 0}] shapes] mimcap] 0] \
            [lindex [rects [dict get [mim_plan {w 6 l 4 dummy 0}] shapes] mimcap] 0]
} -result {{0 0 4000 6000} {0 0 6000 4000}}
test mim-plan-3 {the ring holds 2 nx + 2 ny + 4 dummies} -body {
    set counts {}
    foreach {nx ny} {1 1 2 3 3 2} {
        set plan [mim_plan [list w 2 l 2 nx $nx ny $ny]]
        lappend counts [dict get $plan dummies] [llength [rects [dict get $plan shapes] mimcap]]
    }
    set counts
} -result {8 9 14 20 14 20}
test mim-plan-4 {a bare array has only its own units and no dummy pins} -body {
    set plan [mim_plan {w 2 l 2 nx 2 ny 3 dummy 0}]
    list [dict get $plan dummies] [llength [rects [dict get $plan shapes] mimcap]] [dict keys [dict get $plan pins]]
} -result {0 6 {top bottom}}
test mim-plan-5 {the lane is left of the block for one column and inside it for more} -body {
    lmap nx {1 2 3} {dict get [mim_plan [list w 4 l 4 nx $nx]] lane}
} -result {{4000 7000} {11000 14000} {11000 14000}}
test mim-plan-6 {metal3 of either net keeps 1.34 um from the other net's caps} -body {
    lmap params {{w 2 l 2} {w 4 l 6 nx 2} {w 6 l 4 nx 3 ny 2} {w 30 l 2 nx 1 ny 3}} {capm11 [mim_plan $params]}
} -result {1340 1340 1340 1340}
test mim-plan-7 {both plates leave on their own metal at the bottom edge} -body {
    set pins [dict get [mim_plan {w 10 l 10}] pins]
    list [dict keys $pins] [lindex $pins 1 0] [lindex $pins 3 0] [lindex $pins 5 0]
} -result {{top bottom gnd} {metal4 11000 -200 12000 18500} {metal3 11340 -200 11660 13000} {metal4 100 100 9900 9900}}
test mim-plan-8 {odd sizes stay on the grid} -body {
    off_grid [dict get [mim_plan {w 2.005 l 3.005 nx 3 ny 2}] shapes]
} -result {}
test mim-plan-10 {the bottom lane is 0.32 um of metal3 between two clearances} -body {
    lassign [lindex [dict get [mim_plan {w 2 l 2 nx 2}] pins bottom] 0] layer x0 y0 x1 y1
    list $layer [expr {$x1 - $x0}]
} -result {metal3 320}
test mim-plan-9 {every dummy has a via3 beside it} -body {
    set shapes [dict get [mim_plan {w 3 l 2.5 nx 3 ny 2}] shapes]
    llength [rects $shapes via3]
} -result 13

cleanupTests
