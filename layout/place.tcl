# Places a group of control devices in two rows around a channel of metal4
# tracks (see wire.tcl): the lower row faces up, the upper row faces down.

namespace eval place {
    variable gap 3.0
    variable track_gap 0.5
    variable escape 0.6
    variable room 2.0
}

# a layout script's drawing, then its GDS; an error exits 2 so that make stops
proc place::build {top gds body} {
    if {[catch {
        uplevel #0 $body
        gds write $gds
    } message]} {
        puts stderr "layout of $top failed: $message"
        puts stderr $::errorInfo
        exit 2
    }
    quit -noprompt
}

# the schematics give W and L in um with no unit suffix, as the kit's subcircuits take them
proc place::number {text} {
    if {![string is double -strict $text]} {
        error "place: can't read the number $text (plain um, no unit suffix)"
    }
    return $text
}

proc place::kind {model} {
    switch -glob -- $model {
        sky130_fd_pr__nfet_g5v0d10v5 { return nfet_g5v0d10v5 }
        sky130_fd_pr__pfet_g5v0d10v5 { return pfet_g5v0d10v5 }
        sky130_fd_pr__res_xhigh_po_* { return res }
        sky130_fd_pr__cap_mim_m3_1   { return mim }
    }
    error "place: no Kawlay generator for $model"
}

proc place::value {device key {default {}}} {
    set values [dict get $device values]
    if {[dict exists $values $key]} {
        return [number [dict get $values $key]]
    }
    if {$default eq {}} {
        error "place: [dict get $device path] has no $key"
    }
    return $default
}

proc place::mos_params {device {strap bottom}} {
    set m [expr {int([value $device m 1])}]
    return [dict create device [kind [dict get $device model]] \
            w [value $device w] l [value $device l] label 0 nf $m gatestrap $strap tap 1]
}

# x range of the diffusion, where stubs may land on the rails
proc place::diffusion {params} {
    set x [lindex [dict get $params origin] 0]
    set length [expr {[dict get $params nf] * ([dict get $params l] + 0.28) + 0.29}]
    list $x [expr {$x + $length}]
}

proc place::mos_bbox {params} {
    set checked [kawlay::params::mos $params]
    set plan [kawlay::plan::mos $checked]
    return [kawlay::draw::to_um [kawlay::plan::bbox [dict get $plan shapes]]]
}

proc place::res_bbox {params} {
    set checked [kawlay::params::res $params]
    set plan [kawlay::plan::res $checked]
    return [kawlay::draw::to_um [kawlay::plan::bbox [dict get $plan shapes]]]
}

proc place::res_params {device} {
    regexp {res_xhigh_po_(\d)p(\d+)$} [dict get $device model] -> whole part
    set l [value $device l]
    set segments 1
    while {$l / $segments > 30.0} {
        incr segments
    }
    return [dict create w "$whole.$part" l [expr {round($l / $segments / 0.005) * 0.005}] \
            nseg $segments label 0]
}

# pins of one placed cell, as {net layer rect} in um
proc place::pin_list {result nets order} {
    set found {}
    set pins [dict get $result pins]
    set layers [dict get $result layers]
    foreach name $order net $nets {
        if {![dict exists $pins $name]} {
            continue
        }
        foreach rect [dict get $pins $name] {
            lappend found [list $net [dict get $layers $name] $rect $name]
        }
    }
    return $found
}

# mim: top plate on metal4 (first node), bottom plate on metal3
proc place::mim {x0 y0 w l} {
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    wire::rect metal3 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    wire::rect mimcap $x0 $y0 $x1 $y1
    wire::rect mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    wire::rect metal4 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    # top plate tab to the left, its via clear of the plates (capm.11, capm.2b)
    wire::rect metal4 [expr {$x0 - 2.4}] [expr {$y0 + 0.1}] [expr {$x0 + 0.5}] [expr {$y0 + 1.1}]
    return [dict create bbox [list [expr {$x0 - 2.4}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]] \
            top [list [expr {$x0 - 2.0}] [expr {$y0 + 0.6}]] \
            bottom [list [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y0 - 0.2}]]]
}

# the horizontal gate bars among the gate pins (the strap joining them is vertical)
proc place::bars {pins} {
    set found {}
    foreach pin $pins {
        lassign $pin net layer rect name
        lassign $rect x0 y0 x1 y1
        if {$name eq "g" && $x1 - $x0 > $y1 - $y0} {
            lappend found $rect
        }
    }
    return $found
}

# A gate bar escapes on metal1 to the left of its cell, where no metal2 lies.
proc place::escape_gate {net cell_x0 bar_x0 bar_y0 bar_y1 ytrack} {
    variable escape
    variable room
    set y [expr {($bar_y0 + $bar_y1) / 2.0}]
    set x [wire::place $net [expr {$cell_x0 - $room}] [expr {$cell_x0 - $escape}] [expr {$cell_x0 - $escape}] $y $ytrack]
    wire::rect metal1 [expr {$x - 0.19}] $bar_y0 [expr {$bar_x0 + 0.1}] $bar_y1
    wire::stub $net metal1 $x $y $ytrack
}

proc place::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# one device bottom-aligned at y from x; returns the entry and the next free x
proc place::device {device x y strap gap} {
    variable escape
    set kind [kind [dict get $device model]]
    if {$kind in {nfet_g5v0d10v5 pfet_g5v0d10v5}} {
        set params [mos_params $device $strap]
        lassign [mos_bbox $params] bx0 by0 bx1 by1
        dict set params origin [list [snap [expr {$x + $escape + 0.5 - $bx0}]] [snap [expr {$y - $by0}]]]
        set result [kawlay::mos $params]
        set next [expr {[lindex [dict get $result bbox] 2] + $gap}]
    } elseif {$kind eq "res"} {
        set params [res_params $device]
        lassign [res_bbox $params] bx0 by0 bx1 by1
        dict set params origin [list [snap [expr {$x + 2.3 - $bx0}]] [snap [expr {$y + 1.0 - $by0}]]]
        set result [kawlay::res $params]
        set next [expr {[lindex [dict get $result bbox] 2] + 2.3 + $gap}]
    } else {
        set result [mim [snap [expr {$x + 4.0}]] [snap [expr {$y + 2.0}]] [value $device w] [value $device l]]
        set params {}
        set next [expr {[lindex [dict get $result bbox] 2] + $gap}]
    }
    return [list [list $device $params $result $kind] $next]
}

# stubs from one placed device to its tracks; a lower-row device faces up.
# pass body draws only the body tap's stub, pass rest the others: a group
# runs the body pass over all its devices first, because a drain stub leaves
# toward the next device and would otherwise take the x of that device's
# 0.26 um tap strip
proc place::device_stubs {entry track_y side {pass all}} {
    lassign $entry device params result kind
    set nodes [dict get $device nodes]
    if {$kind eq "mim"} {
        if {$pass eq "body"} {
            return
        }
        if {$side ne "upper"} {
            error "place: a MiM capacitor goes in the upper row, where its plate stub runs down"
        }
        lassign [dict get $result top] tx ty
        set net [lindex $nodes 0]
        wire::claim $net $tx [dict get $track_y $net] $ty
        wire::via3 $tx $ty
        wire::stub $net metal3 $tx $ty [dict get $track_y $net]
        lassign [dict get $result bottom] bx0 bx1 by
        set net [lindex $nodes 1]
        set x [wire::place $net $bx0 $bx1 {} [expr {$by + 0.3}] [dict get $track_y $net]]
        wire::stub $net metal3 $x [expr {$by + 0.3}] [dict get $track_y $net]
        return
    }
    if {$kind eq "res"} {
        set pins [pin_list $result [lrange $nodes 0 1] {p n}]
    } else {
        set pins [pin_list $result $nodes {d g s b}]
    }
    lassign [dict get $result bbox] x0 y0 x1 y1
    foreach pin $pins {
        lassign $pin net layer rect name
        lassign $rect px0 py0 px1 py1
        if {$name eq "g"} {
            continue
        }
        if {($pass eq "body" && $name ne "b") || ($pass eq "rest" && $name eq "b")} {
            continue
        }
        if {$name eq "b"} {
            if {$px0 > $x0 + 1.0} continue
            set ypin [expr {$side eq "upper" ? $py0 + 0.5 : $py1 - 0.5}]
            set x [wire::place $net $px0 $px1 {} $ypin [dict get $track_y $net]]
            wire::stub $net metal1 $x $ypin [dict get $track_y $net]
            continue
        }
        set ymid [expr {($py0 + $py1) / 2.0}]
        if {$kind eq "res"} {
            # each end leaves on metal2 to its own side, over the other heads
            set xpin [expr {($px0 + $px1) / 2.0}]
            if {$name eq "p"} {
                set x [wire::place $net [expr {$x0 - 1.8}] [expr {$x0 - 1.0}] [expr {$x0 - 1.0}] $ymid [dict get $track_y $net]]
            } else {
                set x [wire::place $net [expr {$x1 + 1.0}] [expr {$x1 + 1.8}] [expr {$x1 + 1.0}] $ymid [dict get $track_y $net]]
            }
            wire::via1 $xpin $ymid
            wire::rect metal2 [expr {min($x, $xpin) - 0.22}] [expr {$ymid - 0.22}] [expr {max($x, $xpin) + 0.22}] [expr {$ymid + 0.22}]
            wire::stub $net metal2 $x $ymid [dict get $track_y $net]
            continue
        }
        lassign [diffusion $params] dx0 dx1
        if {$name eq "d"} {
            # the drain leaves on metal2 past the right tap, clear of the source stub
            set x [expr {$dx1 + 1.2}]
            set x [wire::place $net $x [expr {$x + 2.6}] $x $ymid [dict get $track_y $net]]
            wire::rect metal2 [expr {$dx1 - 0.5}] $py0 [expr {$x + 0.22}] $py1
            wire::stub $net metal2 $x $ymid [dict get $track_y $net]
            continue
        }
        set x [wire::place $net [expr {$px0 + 0.25}] [expr {$px1 - 0.25}] {} $ymid [dict get $track_y $net]]
        wire::stub $net $layer $x $ymid [dict get $track_y $net]
    }
    if {$kind ne "res" && $pass ne "body"} {
        set gates [lsort -real -increasing -index 1 [bars $pins]]
        set bar [expr {$side eq "upper" ? [lindex $gates 0] : [lindex $gates end]}]
        lassign $bar gx0 gy0 gx1 gy1
        escape_gate [lindex $nodes 1] $x0 $gx0 $gy0 $gy1 [dict get $track_y [lindex $nodes 1]]
    }
}

# devices side by side from (x, y); returns the entries, the row's top and the next free x
proc place::row {devices x y strap side gap} {
    set entries {}
    set top $y
    foreach device $devices {
        lassign [device $device $x $y $strap $gap] entry x
        lappend entries [list $entry $side]
        set top [expr {max($top, [lindex [dict get [lindex $entry 2] bbox] 3])}]
    }
    return [list $entries $top $x]
}

# A group of devices: the lower row from (x0, y0) facing up, a channel with a
# metal4 track for every net, and the upper row facing down. Options: order
# (nets whose tracks come first, from the bottom), wide (net width pairs),
# extend (net x pairs, points each track must reach) and gap (space between
# devices). Returns the tracks as net {y width} and the bounding box.
proc place::group {lower upper x0 y0 options} {
    variable track_gap
    variable gap
    variable room
    set spacing [expr {[dict exists $options gap] ? [dict get $options gap] : $gap}]
    # a gate escape may use the space between devices, short of the neighbour's drain stub
    set room [expr {$spacing - 1.0}]

    wire::reset
    set nets {}
    foreach device [concat $lower $upper] {
        foreach node [dict get $device nodes] {
            if {$node ni $nets && $node ni {0}} {
                lappend nets $node
            }
        }
    }
    # nets of the lower row alone take the lowest tracks and those of the upper
    # row the highest, so that stubs from the two rows never meet in x
    set below {}
    set above {}
    foreach device $lower {
        lappend below {*}[dict get $device nodes]
    }
    foreach device $upper {
        lappend above {*}[dict get $device nodes]
    }
    set first [dict get $options order]
    set wide [dict get $options wide]
    set order {}
    foreach class {lower both upper} {
        foreach net [concat $first [lsort $nets]] {
            set in_lower [expr {$net in $below}]
            set in_upper [expr {$net in $above}]
            set kind [expr {$in_lower && $in_upper ? "both" : ($in_lower ? "lower" : "upper")}]
            if {$kind eq $class && $net ni $order && $net in $nets} {
                lappend order $net
            }
        }
    }

    lassign [row $lower $x0 $y0 top lower $spacing] entries row_top right

    set y [expr {$row_top + 2.0}]
    set track_y {}
    set tracks {}
    foreach net $order {
        set width [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.5}]
        set y [expr {$y + $width / 2.0}]
        dict set track_y $net [snap $y]
        lappend tracks [list $net [snap $y] $width]
        set y [expr {$y + $width / 2.0 + $track_gap}]
    }
    set channel_top [expr {$y + 2.0}]

    lassign [row $upper $x0 $channel_top bottom upper $spacing] placed top cursor
    lappend entries {*}$placed
    set right [expr {max($right, $cursor)}]

    foreach pass {body rest} {
        foreach item $entries {
            lassign $item entry side
            device_stubs $entry $track_y $side $pass
        }
    }
    foreach {net x} [dict get $options extend] {
        lappend wire::spans($net) $x
    }
    wire::tracks $tracks

    set found {}
    foreach track $tracks {
        lassign $track net y width
        dict set found $net [list $y $width]
    }
    return [dict create tracks $found bbox [list $x0 $y0 $right $top]]
}

# Groups stacked upward from (x0, y0), each a pair of device lists {lower upper},
# within a given width. Every net shared by two groups, and every port, gets a
# vertical metal3 column right of the groups with a via to each of its tracks,
# running up to the top of the stack.
# Returns the columns as net x and the bounding box.
proc place::stack {sets x0 y0 width ports options} {
    set count {}
    foreach set $sets {
        set nets {}
        foreach device [concat {*}$set] {
            foreach node [dict get $device nodes] {
                if {$node ni $nets} {
                    lappend nets $node
                }
            }
        }
        foreach net $nets {
            dict incr count $net
        }
    }
    set columns {}
    set x [expr {$x0 + $width + 1.0}]
    foreach net [concat $ports [lsort [dict keys $count]]] {
        if {[dict exists $columns $net] || !([dict get $count $net] > 1 || $net in $ports)} {
            continue
        }
        dict set columns $net $x
        set x [expr {$x + 1.6}]
    }

    set y $y0
    set groups {}
    foreach set $sets {
        lassign $set lower upper
        set extend {}
        dict for {net column} $columns {
            lappend extend $net $column
        }
        set group [group $lower $upper $x0 $y [dict merge $options [dict create extend $extend]]]
        lassign [dict get $group bbox] - - right top
        if {$right > $x0 + $width} {
            error "place: a group reaches x = $right, past the width of $width from $x0"
        }
        lappend groups $group
        set y [expr {$top + 2.0}]
    }

    dict for {net column} $columns {
        set ys {}
        foreach group $groups {
            if {[dict exists $group tracks $net]} {
                lappend ys [lindex [dict get $group tracks $net] 0]
            }
        }
        wire::rect metal3 [expr {$column - 0.4}] [expr {[tcl::mathfunc::min {*}$ys] - 0.6}] \
                [expr {$column + 0.4}] [expr {max($y, [tcl::mathfunc::max {*}$ys] + 0.6)}]
        foreach track $ys {
            wire::via3 $column $track
        }
    }
    return [dict create columns $columns bbox [list $x0 $y0 [expr {$x - 0.6}] $y] groups $groups]
}
