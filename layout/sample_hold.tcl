# Draws the sample-and-hold cell from its schematic.
# Run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc layout/sample_hold.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kawlay]
package require kawlay
source [file join $root layout spice.tcl]
source [file join $root layout wire.tcl]
source [file join $root layout place.tcl]

set top sample_hold
set schematic [file join $root cells sample_hold.spice]
set gds [file join $root build gds $top.gds]

namespace eval sample_hold {
    # space between capacitor columns, wide enough for a metal4 wire clear of both rings
    variable column_gap 2.0
    variable margin 3.75
    variable transfer_x 1.5
    variable device_gap 4.5
    # metal3 of another net keeps 1.14 um from a capacitor's bbox (capm.11)
    variable clear 1.2
    variable bus 0.6
}

proc sample_hold::split_path {path} {
    set cut [string last / $path]
    if {$cut < 0} {
        return [list {} $path]
    }
    list [string range $path 0 [expr {$cut - 1}]] [string range $path [expr {$cut + 1}] end]
}

# a switch is one instance of three nfets: the switch between a and b and a
# dummy with drain and source on each of them, both on the inverted phase
proc sample_hold::as_switch {name members} {
    if {[llength $members] != 3} {
        return {}
    }
    set main {}
    set dummies {}
    foreach device $members {
        if {[place::kind [dict get $device model]] ne "nfet_g5v0d10v5"} {
            return {}
        }
        lassign [dict get $device nodes] drain - source
        if {$drain eq $source} {
            lappend dummies $device
        } else {
            lappend main $device
        }
    }
    if {[llength $main] != 1 || [llength $dummies] != 2} {
        return {}
    }
    set main [lindex $main 0]
    lassign [dict get $main nodes] a ph b body
    set w [place::value $main w]
    set l [place::value $main l]
    if {[place::value $main m 1] != 1} {
        error "sample_hold: the switch of $name has m > 1"
    }
    set phb {}
    set sides {}
    foreach dummy $dummies {
        lassign [dict get $dummy nodes] drain gate - bulk
        if {abs([place::value $dummy w] - $w / 2.0) > 1e-6 || abs([place::value $dummy l] - $l) > 1e-6
                || [place::value $dummy m 1] != 1} {
            error "sample_hold: dummy [dict get $dummy path] is not w/2 by l of its switch"
        }
        if {$bulk ne $body || ($phb ne "" && $gate ne $phb)} {
            error "sample_hold: dummy [dict get $dummy path] differs from its pair in gate or body"
        }
        set phb $gate
        lappend sides $drain
    }
    if {[lsort $sides] ne [lsort [list $a $b]]} {
        error "sample_hold: the dummies of $name are not on a and b"
    }
    return [dict create name $name a $a b $b ph $ph phb $phb body $body w $w l $l]
}

# sampling switch, transfer switch and the two capacitors of each path
proc sample_hold::paths {devices} {
    set groups {}
    foreach device $devices {
        lassign [split_path [dict get $device path]] prefix
        dict lappend groups $prefix $device
    }
    set switches {}
    set inverters {}
    set capacitors {}
    dict for {prefix members} $groups {
        set switch [as_switch $prefix $members]
        if {$switch ne ""} {
            lappend switches $switch
            continue
        }
        foreach device $members {
            set kind [place::kind [dict get $device model]]
            if {$kind eq "mim"} {
                lappend capacitors $device
            } elseif {$kind in {nfet_g5v0d10v5 pfet_g5v0d10v5}} {
                dict lappend inverters $prefix $device
            } else {
                error "sample_hold: no place for [dict get $device path]"
            }
        }
    }

    set paths {}
    set used {}
    foreach sampling $switches {
        set found [lsearch -all -inline -index 1 [lmap s $switches {list [dict get $s name] [dict get $s a]}] [dict get $sampling b]]
        if {[llength $found] != 1} {
            continue
        }
        set transfer [lindex $switches [lsearch -exact [lmap s $switches {dict get $s name}] [lindex $found 0 0]]]
        set caps {}
        foreach net [list [dict get $transfer a] [dict get $transfer b]] {
            set match [lsearch -all -inline -index 0 [lmap c $capacitors {list [lindex [dict get $c nodes] 0] $c}] $net]
            if {[llength $match] != 1} {
                error "sample_hold: net $net needs exactly one capacitor, has [llength $match]"
            }
            lappend caps [lindex $match 0 1]
        }
        lappend paths [dict create sampling $sampling transfer $transfer caps $caps]
        lappend used [dict get $sampling name] [dict get $transfer name] {*}[lmap c $caps {dict get $c path}]
    }
    foreach item [concat [lmap s $switches {dict get $s name}] [lmap c $capacitors {dict get $c path}]] {
        if {$item ni $used} {
            error "sample_hold: $item belongs to no sampling path"
        }
    }
    return [list $paths [dict values $inverters]]
}

# the unit array of a capacitor: nx by ny = m, as square as m allows
proc sample_hold::mim_params {device} {
    set m [expr {int([place::value $device m 1])}]
    set nx [expr {int(sqrt($m))}]
    while {$m % $nx} {
        incr nx -1
    }
    lassign [dict get $device nodes] plate bottom
    if {$bottom ne "gnd"} {
        error "sample_hold: [dict get $device path] has its bottom plate on $bottom, not gnd"
    }
    return [dict create w [place::value $device w] l [place::value $device l] \
            nx [expr {$m / $nx}] ny $nx dummy 1 dnet gnd label 0]
}

proc sample_hold::mim_bbox {params} {
    set checked [kawlay::params::mim $params]
    set plan [kawlay::plan::mim $checked]
    return [kawlay::draw::to_um [kawlay::plan::bbox [dict get $plan shapes]]]
}

proc sample_hold::switch_length {switch} {
    set params [kawlay::params::switch [dict create w [dict get $switch w] l [dict get $switch l]]]
    return [kawlay::params::um [dict get [kawlay::plan::switch $params] length]]
}

# x offsets of the two switches and the inverter in a column, and the column's
# right end. A switch's stubs reach 0.94 um left of its row and 1.75 um right
# of it, an inverter device's drain stub 3.3 um past its bbox.
proc sample_hold::offsets {path group} {
    variable transfer_x
    variable device_gap
    set sampling [expr {$transfer_x + [switch_length [dict get $path transfer]] + 3.5}]
    set inverter [expr {$sampling + [switch_length [dict get $path sampling]] + 2.65}]
    set end $inverter
    set height 0
    foreach device $group {
        lassign [place::mos_bbox [place::mos_params $device bottom]] bx0 by0 bx1 by1
        set end [expr {$end + 1.1 + $bx1 - $bx0 + $device_gap}]
        set height [expr {max($height, $by1 - $by0)}]
    }
    if {[llength $group]} {
        set end [expr {$end - $device_gap + 3.3}]
    } else {
        set end [expr {$inverter - 0.9}]
    }
    return [dict create transfer $transfer_x sampling $sampling inverter $inverter end $end height $height]
}

# One switch with its origin at (x, y). The phase and body leave down to the
# channel; the terminals listed in up rise to ytrack of their nets.
proc sample_hold::switch_at {switch x y track_y up} {
    set result [kawlay::switch [dict create device nfet_g5v0d10v5 w [dict get $switch w] \
            l [dict get $switch l] origin [list $x $y] label 0]]
    set pins [dict get $result pins]

    # body from the left tap strip
    lassign [lindex [dict get $pins body] 0] bx0 by0 bx1 by1
    set net [dict get $switch body]
    set xb [expr {($bx0 + $bx1) / 2.0}]
    set yb [expr {$by0 + 0.3}]
    set xb [wire::place $net $xb $xb {} $yb [dict get $track_y $net]]
    wire::stub $net metal1 $xb $yb [dict get $track_y $net]

    # dummy gates: the bar lies 0.22 um under the metal2 bars, so it drops on
    # metal1 below the cell before its via stack
    lassign [lindex [dict get $pins phb] 0] gx0 gy0 gx1 gy1
    set net [dict get $switch phb]
    set yv [expr {$gy0 - 1.15}]
    set middle [expr {($gx0 + $gx1) / 2.0}]
    set xv [wire::place $net $middle [expr {$gx1 - 0.3}] [expr {$middle + 0.3}] $yv [dict get $track_y $net]]
    wire::rect metal1 [expr {$xv - 0.13}] $yv [expr {$xv + 0.13}] $gy1
    wire::stub $net metal1 $xv $yv [dict get $track_y $net]

    # switch gate: up over the top tap strip and out past the right body strip
    lassign [lindex [dict get $pins ph] 0] gx0 gy0 gx1 gy1
    lassign [lindex [dict get $pins body] 1] rx0 ry0 rx1 ry1
    set net [dict get $switch ph]
    set yv [expr {$gy1 + 0.88}]
    set xv [expr {$rx1 + 0.68}]
    set xv [wire::place $net $xv $xv {} $yv [dict get $track_y $net]]
    wire::rect metal1 $gx0 $gy0 $gx1 [expr {$yv + 0.13}]
    wire::rect metal1 $gx0 [expr {$yv - 0.13}] [expr {$xv + 0.13}] [expr {$yv + 0.13}]
    wire::stub $net metal1 $xv $yv [dict get $track_y $net]

    # terminals from their metal2 bars, a on the left and b on the right
    foreach name {a b} {
        lassign [lindex [dict get $pins $name] 0] px0 py0 px1 py1
        set net [dict get $switch $name]
        set xv [expr {$name eq "a" ? $px0 + 0.485 : $px1 - 0.485}]
        if {$name in $up} {
            set yv [expr {$py1 - 0.4}]
        } else {
            set yv [expr {$py0 + 0.4}]
        }
        set xv [wire::place $net $xv $xv {} $yv [dict get $track_y $net]]
        wire::stub $net metal2 $xv $yv [dict get $track_y $net]
    }
    return $result
}

proc sample_hold::draw {top schematic} {
    variable column_gap
    variable margin
    variable device_gap
    variable clear
    variable bus

    set devices [spice::flatten $schematic $top]
    set ports [spice::ports $schematic $top]
    lassign [paths $devices] paths inverters
    if {[llength $inverters] > [llength $paths]} {
        error "sample_hold: [llength $inverters] inverters for [llength $paths] columns"
    }
    magic::load $top
    magic::select top cell
    magic::erase
    magic::erase labels
    wire::reset

    # columns, one per path, as wide as its capacitors or its devices
    set width 0
    set height 0
    set tallest 0
    set columns {}
    foreach path $paths group [lrange [concat $inverters [lrepeat [llength $paths] {}]] 0 [llength $paths]-1] {
        foreach device [dict get $path caps] {
            lassign [mim_bbox [mim_params $device]] bx0 by0 bx1 by1
            set width [expr {max($width, $bx1 - $bx0)}]
            set height [expr {max($height, $by1 - $by0)}]
        }
        set offsets [offsets $path $group]
        lappend columns [list $path $group $offsets]
        set width [expr {max($width, [dict get $offsets end] - $column_gap + 0.5)}]
        set tallest [expr {max($tallest, [dict get $offsets height])}]
        foreach kind {sampling transfer} {
            set tallest [expr {max($tallest, [dict get $path $kind w] + 1.6)}]
        }
    }
    set pitch [expr {$width + $column_gap}]

    # channel tracks under the switches, ground and supply first
    set nets {}
    foreach path $paths {
        foreach kind {sampling transfer} {
            foreach key {ph phb body} {
                lappend nets [dict get $path $kind $key]
            }
        }
        lappend nets [dict get $path sampling a]
    }
    foreach group $inverters {
        foreach device $group {
            lappend nets {*}[dict get $device nodes]
        }
    }
    set order {}
    foreach net [concat {gnd vctl} [lsort -unique $nets]] {
        if {$net in $nets && $net ni $order} {
            lappend order $net
        }
    }
    set y 0.0
    set tracks {}
    set track_y {}
    foreach net $order {
        set size [expr {$net in {gnd vctl} ? 1.0 : 0.5}]
        set y [expr {$y + $size / 2.0}]
        dict set track_y $net [place::snap $y]
        lappend tracks [list $net [place::snap $y] $size]
        set y [expr {$y + $size / 2.0 + 0.5}]
    }
    set row_y [place::snap [expr {$y + 2.0}]]

    # storage tracks between the switches and the first capacitor row
    set lower_y [place::snap [expr {$row_y + $tallest + 0.6}]]
    set upper_y [place::snap [expr {$lower_y + 1.0}]]
    set bus_y [place::snap [expr {$upper_y + 0.8}]]
    set cap_y [place::snap [expr {$bus_y + $bus + $clear}]]
    set second_y [place::snap [expr {$cap_y + $height + 2 * $clear + $bus}]]
    set left [expr {$margin - 3.5}]

    # switches and inverters
    set column 0
    foreach item $columns {
        lassign $item path group offsets
        set x [expr {$margin + $column * $pitch}]
        lassign [dict get $path caps] first second
        set local [dict merge $track_y [dict create [lindex [dict get $first nodes] 0] $upper_y \
                [lindex [dict get $second nodes] 0] $lower_y]]
        switch_at [dict get $path transfer] [place::snap [expr {$x + [dict get $offsets transfer]}]] $row_y $local {a b}
        switch_at [dict get $path sampling] [place::snap [expr {$x + [dict get $offsets sampling]}]] $row_y $local {b}
        set cursor [expr {$x + [dict get $offsets inverter]}]
        foreach device $group {
            lassign [place::device $device $cursor $row_y bottom $device_gap] entry cursor
            place::device_stubs $entry $track_y upper
        }
        incr column
    }

    # ports reach the left end of their tracks
    foreach port $ports {
        if {[dict exists $track_y $port]} {
            lappend wire::spans($port) $left
        }
    }

    # ground from the storage bus down the left side
    set gnd_x [expr {$margin - 2.6}]
    wire::place gnd $gnd_x $gnd_x {} $bus_y [dict get $track_y gnd]
    wire::stub gnd metal3 $gnd_x [expr {$bus_y + $bus / 2.0}] [dict get $track_y gnd]
    wire::rect metal3 [expr {$gnd_x - 0.25}] $bus_y [expr {$margin + [llength $paths] * $pitch - $column_gap}] \
            [expr {$bus_y + $bus}]
    set bus_top [expr {$second_y - $clear - $bus}]
    wire::rect metal3 [expr {$margin}] $bus_top [expr {$margin + [llength $paths] * $pitch - $column_gap}] \
            [expr {$bus_top + $bus}]

    # capacitors: the first on the lower row, the second on the upper row
    set column 0
    foreach path $paths {
        set x [expr {$margin + $column * $pitch}]
        foreach device [dict get $path caps] row {0 1} {
            set params [mim_params $device]
            lassign [mim_bbox $params] bx0 by0 bx1 by1
            set y [expr {$row ? $second_y : $cap_y}]
            set net [lindex [dict get $device nodes] 0]
            dict set params origin [list [place::snap [expr {$x - $bx0}]] [place::snap [expr {$y - $by0}]]]
            set result [kawlay::mim $params]
            lassign [dict get $result bbox] cx0 cy0 cx1 cy1
            set pins [dict get $result pins]
            lassign [lindex [dict get $pins top] 0] tx0 ty0 tx1 ty1
            lassign [lindex [dict get $pins bottom] 0] lx0 ly0 lx1 ly1
            set under [expr {$row ? $bus_top + $bus : $bus_y + $bus}]

            # bottom lane at its own width down to the bus
            wire::rect metal3 $lx0 $under $lx1 $ly1

            # ring to the bus under its lower left dummy
            set dummy [lindex [dict get $pins gnd] 0]
            set middle [expr {([lindex $dummy 0] + [lindex $dummy 2]) / 2.0}]
            wire::rect metal3 [expr {$middle - 0.5}] [expr {$under - $bus}] [expr {$middle + 0.5}] [expr {$cy0 + 0.2}]
            if {!$row} {
                wire::rect metal3 [expr {$middle - 0.5}] [expr {$cy1 - 0.2}] [expr {$middle + 0.5}] [expr {$bus_top + $bus}]
            }

            # top plate down to its track, the upper row's through the gap on the left
            set lane [expr {($tx0 + $tx1) / 2.0}]
            if {!$row} {
                wire::rect metal4 $tx0 [expr {$upper_y - 0.25}] $tx1 $ty1
                lappend wire::spans($net) $lane
            } else {
                set jog [expr {$bus_top + $bus / 2.0}]
                set gap_x [expr {$x - $column_gap / 2.0}]
                wire::rect metal4 $tx0 [expr {$jog - 0.4}] $tx1 $ty1
                wire::rect metal4 [expr {$gap_x - 0.4}] [expr {$jog - 0.4}] $tx1 [expr {$jog + 0.4}]
                wire::rect metal4 [expr {$gap_x - 0.4}] [expr {$lower_y - 0.25}] [expr {$gap_x + 0.4}] [expr {$jog + 0.4}]
                lappend wire::spans($net) $gap_x
            }
        }
        incr column
    }

    set storage {}
    foreach path $paths {
        lassign [dict get $path caps] first second
        lappend storage [list [lindex [dict get $first nodes] 0] $upper_y 0.5]
        lappend storage [list [lindex [dict get $second nodes] 0] $lower_y 0.5]
    }
    wire::tracks [concat $tracks $storage]

    # port labels on metal4 at the left end of each track
    set number 0
    foreach port $ports {
        set found [lsearch -inline -index 0 [concat $tracks $storage] $port]
        if {$found eq ""} {
            error "sample_hold: port $port has no track"
        }
        lassign $found net y size
        lassign [wire::spans $net] x0 x1
        wire::rect metal4 [expr {$x0 - 0.25}] [expr {$y - 0.25}] [expr {$x0 + 0.25}] [expr {$y + 0.25}]
        magic::label $port c metal4
        magic::port make [incr number]
    }
}

place::build $top $gds {sample_hold::draw $top $schematic}
