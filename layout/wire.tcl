# Channel wiring for the rectifier's device rows.
#
# Each net gets its own metal4 track in a channel between the rows, and each
# pin reaches its track through a vertical metal3 stub.  Wires of different
# nets can then only meet where a stub crosses a track, which never connects,
# so the one rule to keep is that stubs of different nets stay apart in x.
# Kawlay devices use metal1 and metal2 inside, so metal3 passes over them.

namespace eval wire {
    variable stubs {}
    variable spans
    array set spans {}
    variable half 0.25
    variable gap 0.35
}

proc wire::rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc wire::square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc wire::reset {} {
    variable stubs {}
    variable spans
    array unset spans
    array set spans {}
}

# via stacks centred on (x, y)
# metal1 keeps to 0.26 across, so the via fits on a 0.26 um tap strip
proc wire::via1 {x y} {
    square via1 $x $y 0.26
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    square metal2 $x $y 0.44
}

proc wire::via2 {x y} {
    square via2 $x $y 0.30
    square metal2 $x $y 0.44
    square metal3 $x $y 0.50
}

proc wire::via3 {x y} {
    square via3 $x $y 0.32
    square metal3 $x $y 0.50
    square metal4 $x $y 0.50
}

proc wire::free {net x {low -1e9} {high 1e9}} {
    variable stubs
    variable half
    variable gap
    foreach stub $stubs {
        lassign $stub other at bottom top
        # stubs of one net either share their vias or keep the spacing too, because
        # two via3 cuts closer than 0.52 um break via3.2
        set near [expr {abs($at - $x) < 2 * $half + $gap - 1e-6}]
        if {$other eq $net && abs($at - $x) <= 0.3 + 1e-6} {
            set near 0
        }
        if {$near && $low < $top + $gap && $bottom < $high + $gap} {
            return 0
        }
    }
    return 1
}

proc wire::claim {net x {low -1e9} {high 1e9}} {
    variable stubs
    lappend stubs [list $net $x $low $high]
}

# A stub position in [x0, x1] for the net, nearest the preferred x first.
# Stubs of different nets may share an x where their heights do not meet.
proc wire::place {net x0 x1 {prefer {}} {from {}} {to {}}} {
    variable half
    set low -1e9
    set high 1e9
    if {$from ne {}} {
        set low [expr {min($from, $to) - $half}]
        set high [expr {max($from, $to) + $half}]
    }
    if {$prefer eq ""} {
        set prefer [expr {($x0 + $x1) / 2.0}]
    }
    set prefer [expr {round($prefer / 0.005) * 0.005}]
    variable stubs
    foreach stub $stubs {
        lassign $stub other x
        if {$other eq $net && $x >= $x0 - 1e-9 && $x <= $x1 + 1e-9 && [free $net $x $low $high]} {
            claim $net $x $low $high
            return $x
        }
    }
    set reach [expr {max($prefer - $x0, $x1 - $prefer)}]
    for {set step 0.0} {$step <= $reach + 1e-9} {set step [expr {$step + 0.05}]} {
        foreach x [list [expr {$prefer - $step}] [expr {$prefer + $step}]] {
            if {$x < $x0 - 1e-9 || $x > $x1 + 1e-9} {
                continue
            }
            set x [expr {round($x / 0.005) * 0.005}]
            if {[free $net $x $low $high]} {
                claim $net $x $low $high
                return $x
            }
        }
    }
    set near {}
    variable stubs
    foreach stub $stubs {
        if {abs([lindex $stub 1] - ($x0 + $x1) / 2.0) < 2.0} {
            lappend near $stub
        }
    }
    error "wire: no free stub position for $net between $x0 and $x1 (near: $near)"
}

# A stub from a pin at (x, ypin) on metal1 or metal2 to the net's track.
proc wire::stub {net layer x ypin ytrack} {
    variable spans
    variable half
    set low [expr {min($ypin, $ytrack) - $half}]
    set high [expr {max($ypin, $ytrack) + $half}]
    rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    if {$layer eq "metal1"} {
        via1 $x $ypin
    }
    if {$layer in {metal1 metal2}} {
        via2 $x $ypin
    }
    via3 $x $ytrack
    lappend spans($net) $x
}

proc wire::spans {net} {
    variable spans
    if {![info exists spans($net)]} {
        return {}
    }
    set xs [lsort -real $spans($net)]
    list [lindex $xs 0] [lindex $xs end]
}

# One metal4 track per net; tracks is a list of {net y width}.
proc wire::tracks {tracks} {
    foreach track $tracks {
        lassign $track net y width
        set span [spans $net]
        if {$span eq ""} {
            continue
        }
        lassign $span x0 x1
        set h [expr {$width / 2.0}]
        rect metal4 [expr {$x0 - 0.25}] [expr {$y - $h}] [expr {$x1 + 0.25}] [expr {$y + $h}]
    }
}
