# Draws the rectifier from its schematic (see floor.tcl for the floorplan).
# Run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc layout/rectifier.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kawlay]
package require kawlay
source [file join $root layout spice.tcl]
source [file join $root layout wire.tcl]
source [file join $root layout place.tcl]
source [file join $root layout floor.tcl]

# The block is placed from rectifier_ea (cells/rectifier_ea.spice), the
# top cell with each side's offset controls as their own nets, so that both
# sides are one cell adiode with a port for each. The block ties those nets to
# vctl and gnd in the top cell; VARIANT=ea draws rectifier_ea itself, with the
# nets as pins, into build/study for the ceiling study.
set variant [expr {[info exists ::env(VARIANT)] ? $::env(VARIANT) : ""}]
if {$variant eq ""} {
    set top rectifier
    set gds [file join $root build gds $top.gds]
} elseif {$variant eq "ea"} {
    set top rectifier_ea
    set gds [file join $root build study $top.gds]
} else {
    puts stderr "rectifier: VARIANT must be empty or ea, got $variant"
    exit 2
}
file mkdir [file dirname $gds]
set schematic [file join [file dirname $gds] rectifier_ea_schematic.spice]
set handle [open $schematic w]
foreach part [list [file join $root cells rectifier.spice] [file join $root cells rectifier_ea.spice]] {
    set source [open $part]
    puts $handle [read $source]
    close $source
}
close $handle

# each offset control of the top cell, the adiode port it is on and what the
# block ties it to; s_block takes the bias's start-up hold
set ties {v_ea_off vctl v_ea_on vctl s_off vctl s_on vctl s_block hold}

# array parameters from a power device of the schematic: units of at most 36
# fingers, an even count each
proc power_params {device extra} {
    set m [expr {int([place::value $device m 1])}]
    for {set units 1} {$units <= 16} {incr units} {
        if {$m % $units == 0 && $m / $units <= 36 && ($m / $units) % 2 == 0} {
            break
        }
    }
    if {$units > 16} {
        error "rectifier: can't split m = $m of [dict get $device path] into units"
    }
    set kind [place::kind [dict get $device model]]
    return [dict merge [dict create device $kind w [place::value $device w] l [place::value $device l] \
            nf [expr {$m / $units}] units $units contacts [expr {$kind eq "nfet_g5v0d10v5" ? 2 : 1}]] $extra]
}

proc pick {devices pattern} {
    set found {}
    foreach device $devices {
        if {[string match $pattern [dict get $device path]]} {
            lappend found $device
        }
    }
    if {$found eq {}} {
        error "rectifier: no device matches $pattern"
    }
    return $found
}

proc one {devices pattern} {
    set found [pick $devices $pattern]
    if {[llength $found] != 1} {
        error "rectifier: $pattern matches [llength $found] devices"
    }
    return [lindex $found 0]
}

# the two rows of the cell adiode: the driver with the switches that share its
# rails, and the comparator with the offset devices and the resistor under its
# reference (the split the channel router finds room for)
variable rows {
    Xdiode1 {driver {XMS1 XMS3 XMB1 XMN5 XMS4} comparator {XMC1 XMC3 XRref XMC4}}
}

proc side_row {devices diode row} {
    set found [pick $devices $diode/X$row/*]
    foreach name [dict get $::rows $diode $row] {
        lappend found [one $devices $diode/$name]
    }
    return $found
}

# the cell adiode from side 1's devices, placed where side 1 sits; each port
# is labelled at its track's left end. Returns the group (tracks by side 1's
# nets) with the cell's bounding box, and the map from side 1's nets to ports.
proc draw_adiode {devices schematic x0 y0 options} {
    set ports [spice::ports $schematic adiode]
    set line [lsearch -inline -index 0 [dict get [spice::subcircuits $schematic] rectifier_ea body] Xdiode1]
    set nets [lrange $line 1 end-1]
    if {[llength $nets] != [llength $ports]} {
        error "rectifier: Xdiode1 has [llength $nets] nets for the [llength $ports] ports of adiode"
    }
    kawlay::draw::open_cell adiode
    wire::reset
    set group [place::group [side_row $devices Xdiode1 driver] [side_row $devices Xdiode1 comparator] $x0 $y0 $options]
    set number 0
    set map {}
    foreach net $nets port $ports {
        dict set map $net $port
        lassign [dict get $group tracks $net] y w
        lassign [wire::spans $net] xl -
        set ::label_x($port) $xl
        wire::rect metal4 [expr {$xl - 0.25}] [expr {$y - $w / 2.0}] [expr {$xl + 0.25}] [expr {$y + $w / 2.0}]
        magic::label $port c metal4
        magic::port make [incr number]
    }
    # the left end of every inner net's track, where the top cell names it for each side
    array unset ::inner_x
    dict for {net track} [dict get $group tracks] {
        if {![dict exists $map $net]} {
            lassign [wire::spans $net] xl -
            set ::inner_x($net) $xl
        }
    }
    magic::select top cell
    magic::units microns
    dict set group cell [magic::box values]
    magic::units internal
    magic::select clear
    return [list $group $map]
}

# an instance of adiode with its bounding box's lower left at (x, y), flipped
# upside down when flip is 1
proc place_adiode {x y flip} {
    magic::box values ${x}um ${y}um ${x}um ${y}um
    if {$flip} {
        magic::getcell adiode v
    } else {
        magic::getcell adiode
    }
    magic::select clear
}

proc draw {top schematic} {
    set devices [spice::flatten $schematic rectifier_ea]
    set gap $floor::gap

    magic::load $top
    magic::select top cell
    magic::erase
    magic::erase labels
    wire::reset

    # power arrays of the lower row
    set mn1 [floor::array [power_params [one $devices Xpower/XMN1] \
            {top s rotate 1 sense {{d high 2} {s high 4}}}] 0 0]
    lassign [dict get $mn1 bbox] - - mn_x1 mn1_y1
    set mp_x0 [expr {$mn_x1 + $gap}]
    set mp1 [floor::array [power_params [one $devices Xpower/XMP1] \
            {top d straps low sense {{d high 3.5}}}] $mp_x0 0]
    lassign [dict get $mp1 bbox] - - mp_x1 mp1_y1
    set strip_y0 [expr {max($mn1_y1, $mp1_y1) + $floor::margin}]

    # control groups in the strip, from the bottom: diode 1, bias, diode 2
    lassign [dict get $mp1 core] mp_core_x0 - mp_core_x1 mp1_core_y1
    # the MP gate lines cross the strip at the arrays' right ends (line A on
    # metal3 at gate_lines, line B on metal2 1.7 um right of it); the groups stay
    # left of them and the buses between the groups run right of them, so that
    # only the groups' metal4 tracks cross the lines
    set gate_lines [expr {$mp_core_x1 + 1.3}]
    set group_limit [expr {$gate_lines - 1.0}]
    set bus_gnd [expr {$gate_lines + 3.7}]
    set bus_vbp [expr {$gate_lines + 5.7}]
    set bus_vctl [expr {$gate_lines + 7.7}]
    set bus_hold [expr {$gate_lines + 9.7}]
    set buses [dict create gnd $bus_gnd vctl $bus_vctl hold $bus_hold]
    set control_x0 [expr {$mp_x0 + 4.0}]
    set join_x [expr {$mp_x0 + 2.0}]

    set wide {gnd 2.0 vdc 2.0 gn1 1.5}
    # side 1's group as the cell adiode; the tracks of the offset controls reach
    # the buses, where the block ties them. The devices sit 2.9 um apart, 0.1 um
    # closer than elsewhere, so that the driver's row stays clear of the MP gate
    # lines
    set extend [list gn1 $join_x vac1 $join_x gnd $join_x gnd $bus_gnd vctl $bus_vctl vbp $bus_vbp]
    foreach {port net} $::ties {
        lappend extend ${port}1 [dict get $buses $net]
    }
    lassign [draw_adiode $devices $schematic $control_x0 [expr {$strip_y0 + 1.0}] \
            [dict create order {gn1 gnd vac1} wide $wide extend $extend gap 2.9]] ctl1 ports
    magic::load $top
    lassign [dict get $ctl1 cell] cell_x0 cell_y0 cell_x1 cell_y1
    place_adiode $cell_x0 $cell_y0 0
    lassign [dict get $ctl1 bbox] - - ctl1_x1 ctl1_y1
    set ctl1_y1 [expr {max($ctl1_y1, $cell_y1)}]

    set bias_devices [pick $devices Xbias/*]
    set bias_lower {}
    set bias_upper {}
    foreach device $bias_devices {
        if {[place::kind [dict get $device model]] in {nfet_g5v0d10v5 pfet_g5v0d10v5}} {
            lappend bias_lower $device
        } else {
            lappend bias_upper $device
        }
    }
    set bias [place::group $bias_lower $bias_upper $control_x0 [expr {$ctl1_y1 + 2.0}] \
            [dict create order {gnd vctl vbp} wide $wide extend [list gnd $bus_gnd vctl $bus_vctl vbp $bus_vbp hold $bus_hold]]]
    lassign [dict get $bias bbox] - - bias_x1 bias_y1
    # the bias's inner nets by name, at each track's left end: the benches store and restore them with
    # the bias line, because a bias left to its operating point at a restart starts some tens of mV off
    # its running value (benches/README.md); hold is named for the start-up bench's probes
    foreach {net name} {Xbias/x bias_x Xbias/y bias_y Xbias/z bias_z hold hold} {
        lassign [dict get $bias tracks $net] ty -
        lassign [wire::spans $net] xl -
        floor::label $name metal4 [expr {$xl - 0.25}] [expr {$ty - 0.2}] [expr {$xl + 0.25}] [expr {$ty + 0.2}]
    }

    # side 2 is the same cell upside down, driver on top, so that its lines from
    # MN2 step down; its tracks are side 1's, mirrored and renamed to side 2's nets
    set ctl2_y0 [expr {$bias_y1 + 2.0}]
    place_adiode $cell_x0 $ctl2_y0 1
    set body [dict get [spice::subcircuits $schematic] rectifier_ea body]
    set side2 {}
    foreach port [spice::ports $schematic adiode] net [lrange [lsearch -inline -index 0 $body Xdiode2] 1 end-1] {
        dict set side2 $port $net
    }
    set tracks2 {}
    dict for {net track} [dict get $ctl1 tracks] {
        lassign $track y w
        if {[dict exists $ports $net]} {
            set net [dict get $side2 [dict get $ports $net]]
        }
        dict set tracks2 $net [list [expr {$ctl2_y0 + $cell_y1 - $y}] $w]
    }
    set ctl2_x1 $ctl1_x1
    set ctl2_y1 [expr {$ctl2_y0 + $cell_y1 - $cell_y0}]
    set ctl2 [dict create tracks $tracks2 bbox [list $control_x0 $ctl2_y0 $ctl2_x1 $ctl2_y1]]

    # each side's inner nets by name, at each track's left end in the top cell, so that the extraction with
    # wire resistance (layout/resistance.tcl) can ask for them; side 1's net Xdiode1/Xdriver/n3 is
    # xdiode1_xdriver_n3 and side 2's xdiode2_xdriver_n3, as signoff names the schematic's nets
    foreach side {1 2} group [list $ctl1 $ctl2] {
        foreach net [lsort [array names ::inner_x]] {
            lassign [dict get $group tracks $net] ty -
            set xl $::inner_x($net)
            set name [string tolower [string map {/ _} [string map [list Xdiode1/ xdiode$side/] $net]]]
            floor::label $name metal4 [expr {$xl - 0.25}] [expr {$ty - 0.2}] [expr {$xl + 0.25}] [expr {$ty + 0.2}]
        }
    }

    # the block ties each side's offset controls: V_ea and the switch phases to
    # vctl at the vctl bus, S_block to the bias's hold on a bus of its own
    if {$top eq "rectifier"} {
        foreach side {1 2} group [list $ctl1 $ctl2] {
            foreach {port net} $::ties {
                if {$net eq "hold"} {
                    continue
                }
                set x [dict get $buses $net]
                lassign [dict get $group tracks $port$side] ya
                lassign [dict get $group tracks $net] yb
                floor::line $x $ya $yb 0.5
                wire::via3 $x $ya
                wire::via3 $x $yb
            }
        }
        set ys [list [lindex [dict get $ctl1 tracks s_block1] 0] [lindex [dict get $bias tracks hold] 0] \
                [lindex [dict get $ctl2 tracks s_block2] 0]]
        floor::line $bus_hold [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.5
        foreach y $ys {
            wire::via3 $bus_hold $y
        }
    }
    foreach right [list $ctl1_x1 $bias_x1 $ctl2_x1] {
        if {$right > $group_limit} {
            error "rectifier: a control group reaches x = $right, over the MP gate lines at $gate_lines"
        }
    }

    # power arrays of the upper row, their tops level
    set strip_y1 [expr {$ctl2_y1 + $floor::margin}]
    set mp2 [floor::array [power_params [one $devices Xpower/XMP2] \
            {top d straps low sense {{d high 1.8}}}] $mp_x0 [expr {$strip_y1 + $floor::margin}]]
    lassign [dict get $mp2 bbox] - mp2_y0 mp2_x1 height
    set mn2_params [power_params [one $devices Xpower/XMN2] {top s rotate 1 sense {{d low 2} {s low 4}}}]
    lassign [floor::size $mn2_params] - mn2_height
    set mn2 [floor::array $mn2_params 0 [expr {$height - $mn2_height}]]
    lassign [dict get $mn2 bbox] - mn2_y0 - -
    set width [expr {max($mp_x1, $mp2_x1, $bus_hold + 2.0)}]

    lassign [dict get $mn1 core] mn_core_x0 mn1_core_y0 mn_core_x1 mn1_core_y1
    lassign [dict get $mn2 core] - mn2_core_y0 - mn2_core_y1
    lassign [dict get $mp2 core] - mp2_core_y0 - -
    set heavy $floor::heavy

    # gnd: the MN source plates and the block between them, metal4 and metal5
    floor::rect metal5 0 [expr {$mn1_core_y0 - 0.1}] [expr {$mn_core_x1 + 0.1}] [expr {$mn2_core_y1 + 0.1}]
    set block_y0 [expr {$mn1_core_y1 + 0.5}]
    set block_y1 [expr {$mn2_core_y0 - 0.5}]
    floor::rect metal4 0 $block_y0 [expr {$mn_x1 - 0.3}] $block_y1
    floor::rect via4 0.5 [expr {$block_y0 + 0.4}] [expr {$mn_core_x1 - 0.4}] [expr {$block_y1 - 0.4}]

    # vac1 and vac2: MN drain plates run across to the MP drain plates
    set junction_x0 [expr {$mn_core_x1 + 0.1 + 1.6}]
    foreach {mn mp edge} [list $mn1 $mp1 bottom $mn2 $mp2 top] {
        lassign [dict get $mn core] - cy0 cx1 cy1
        lassign [dict get $mp core] px0 py0 px1 py1
        lassign [dict get $mn bbox] nx0 ny0 nx1 ny1
        lassign [dict get $mp bbox] mx0 my0 mx1 my1
        lassign [dict get $mn core] ncx0 - ncx1 -
        if {$edge eq "bottom"} {
            floor::rect metal4 $nx0 0 [expr {$px0 - 0.6}] [expr {$cy0 + 0.1}]
            floor::rect metal4 [expr {$ncx1 - 0.1}] 0 [expr {$px0 - 0.6}] $cy1
            floor::rect metal5 $junction_x0 0 [expr {$px1 + 0.2}] [expr {$py0 + 0.1}]
            floor::rect metal5 $junction_x0 0 [expr {$px0 + 0.2}] [expr {$py1 + 0.1}]
            set label_y0 0
        } else {
            floor::rect metal4 $nx0 [expr {$cy1 - 0.1}] [expr {$px0 - 0.6}] $height
            floor::rect metal4 [expr {$ncx1 - 0.1}] $cy0 [expr {$px0 - 0.6}] $height
            floor::rect metal5 $junction_x0 [expr {$py1 - 0.1}] [expr {$px1 + 0.2}] $height
            floor::rect metal5 $junction_x0 [expr {$py0 - 0.1}] [expr {$px0 + 0.2}] $height
            set label_y0 [expr {$height - 2.0}]
        }
        set jy0 [expr {$edge eq "bottom" ? 0.5 : $cy0 + 0.4}]
        set jy1 [expr {$edge eq "bottom" ? $cy1 - 0.4 : $height - 0.5}]
        floor::rect via4 [expr {$junction_x0 + 0.4}] $jy0 [expr {$px0 - 1.0}] $jy1
    }

    # vdc: MP source plates up to their bands, via4 into metal5 over the strip
    set strip_m5_y0 [expr {$mp1_core_y1 + 0.1 + 1.6}]
    set strip_m5_y1 [expr {$mp2_core_y0 - 0.1 - 1.6}]
    floor::rect metal5 $junction_x0 $strip_m5_y0 $width $strip_m5_y1
    floor::rect metal4 $mp_core_x0 [expr {$mp1_core_y1 - 0.1}] $mp_core_x1 $mp1_y1
    floor::rect via4 [expr {$mp_core_x0 + 0.3}] [expr {$strip_m5_y0 + 0.3}] [expr {$mp_core_x1 - 0.3}] [expr {$mp1_y1 - 0.3}]
    floor::rect metal4 $mp_core_x0 $mp2_y0 $mp_core_x1 [expr {$mp2_core_y0 + 0.1}]
    floor::rect via4 [expr {$mp_core_x0 + 0.3}] [expr {$mp2_y0 + 0.3}] [expr {$mp_core_x1 - 0.3}] [expr {$strip_m5_y1 - 0.3}]

    # rings: MN p-rings to the gnd block, MP n-rings to their source bands,
    # and each MN ring pair bridged to its MP neighbour
    set keep1 {}
    foreach sense [dict get $mn1 senses] {
        lassign [lindex $sense 2] x0 - x1 -
        lappend keep1 [list $x0 $x1]
    }
    lappend keep1 [list [expr {$mn_core_x1 - 1.0}] [expr {$mn_core_x1 + 1.5}]]
    set keep2 {}
    foreach sense [dict get $mn2 senses] {
        lassign [lindex $sense 2] x0 - x1 -
        lappend keep2 [list $x0 $x1]
    }
    lappend keep2 [list [expr {$mn_core_x1 - 1.0}] [expr {$mn_core_x1 + 1.5}]]
    floor::ring_stacks [floor::ring_side $mn1 gnd top] metal4 6.0 $keep1
    floor::ring_stacks [floor::ring_side $mn2 gnd bottom] metal4 6.0 $keep2
    set keep_mp [list [list [expr {$mp_core_x1 - 1.0}] [expr {$mp_core_x1 + 8.0}]]]
    floor::ring_stacks [floor::ring_side $mp1 vdc top] metal4 6.0 $keep_mp
    floor::ring_stacks [floor::ring_side $mp2 vdc bottom] metal4 6.0 $keep_mp
    floor::bridge_rings $mn1 $mp1 gnd vdc [list 8.0 [expr {$mn1_y1 - 10.0}]]
    floor::bridge_rings $mn2 $mp2 gnd vdc [list [expr {$mn2_y0 + 8.0}] [expr {$height - 12.0}]]

    # MN gates and Kelvin taps to their groups: each line rises (or falls) from
    # its pad and turns toward the group at its own track
    foreach {mn group gate dir} [list $mn1 $ctl1 gn1 1 $mn2 $ctl2 gn2 -1] {
        set diode [expr {$gate eq "gn1" ? "vac1" : "vac2"}]
        lassign [dict get $mn core] - cy0 cx1 cy1
        set tracks [dict get $group tracks]
        foreach sense [dict get $mn senses] {
            lassign $sense net side stub
            lassign $stub sx0 sy0 sx1 sy1
            set target [expr {$net eq "d" ? $diode : "gnd"}]
            set size [expr {$target eq "gnd" ? $heavy : $floor::line}]
            set x [expr {($sx0 + $sx1) / 2.0}]
            set pad_y [expr {$dir > 0 ? $sy1 - 0.5 : $sy0 + 0.5}]
            floor::rect via2 [expr {$sx0 + 0.1}] [expr {$pad_y - 0.4}] [expr {$sx1 - 0.1}] [expr {$pad_y + 0.4}]
            floor::rect metal3 $sx0 [expr {$pad_y - 0.5}] $sx1 [expr {$pad_y + 0.5}]
            lassign [dict get $tracks $target] ty tw
            floor::line $x $pad_y $ty $size
            floor::rect metal3 [expr {$x - $size / 2.0}] [expr {$ty - $size / 2.0}] [expr {$join_x + 0.4}] [expr {$ty + $size / 2.0}]
            wire::via3 $join_x $ty
        }
        # gate strap on the group's side, its line from the strap's end
        # the line starts at the strap's inner edge, clear of the array's strips
        set strap_y [expr {$dir > 0 ? $cy1 + 0.4 : $cy0 - 0.4}]
        lassign [dict get $tracks $gate] ty tw
        set x [expr {$cx1 + 0.3}]
        set h [expr {$heavy / 2.0}]
        floor::rect metal3 [expr {$x - $h}] [expr {min($strap_y, $ty - $h)}] [expr {$x + $h}] [expr {max($strap_y, $ty + $h)}]
        floor::rect metal3 [expr {$x - $heavy / 2.0}] [expr {$ty - $heavy / 2.0}] [expr {$join_x + 0.4}] [expr {$ty + $heavy / 2.0}]
        wire::via3 $join_x $ty
        floor::label $gate metal3 [expr {$x - 0.5}] [expr {($strap_y + $ty) / 2.0 - 0.5}] [expr {$x + 0.5}] [expr {($strap_y + $ty) / 2.0 + 0.5}]
    }

    # the bias line, which the benches steer the operating point by
    lassign [dict get $bias tracks vbp] by bw
    floor::label vbp metal4 [expr {$bus_vbp - 1.2}] [expr {$by - 0.2}] [expr {$bus_vbp - 0.8}] [expr {$by + 0.2}]

    # buses between the groups
    foreach {net x} [list vctl $bus_vctl vbp $bus_vbp] {
        set ys {}
        foreach group [list $ctl1 $bias $ctl2] {
            lappend ys [lindex [dict get $group tracks $net] 0]
        }
        floor::line $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $floor::line
        foreach y $ys {
            wire::via3 $x $y
        }
    }
    set y0 [lindex [dict get $ctl1 tracks gnd] 0]
    set y1 [lindex [dict get $bias tracks gnd] 0]
    floor::line $bus_gnd $y0 $y1 $floor::line
    wire::via3 $bus_gnd $y0
    wire::via3 $bus_gnd $y1

    # control supply from the metal5 over the strip
    foreach group [list $ctl1 $ctl2] {
        lassign [dict get $group tracks vdc] y w
        lassign [dict get $group bbox] gx0 - gx1 -
        for {set x [expr {$gx0 + 4.0}]} {$x < $gx1 - 2.0} {set x [expr {$x + 8.0}]} {
            floor::rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
        }
    }

    # MP gates, cross-coupled at the right ends of the arrays: line A (metal3)
    # carries vac2 down to MP1's gate rail, line B (metal2) vac1 up to MP2's
    lassign [lindex [dict get $mp2 senses] 0 2] ax0 ay0 ax1 ay1
    lassign [lindex [dict get $mp1 senses] 0 2] bx0 by0 bx1 by1
    set rails1 [lsort -real -index 1 [dict get $mp1 pins g]]
    set rails2 [lsort -real -index 1 [dict get $mp2 pins g]]
    lassign [lindex $rails1 end] - r1y0 r1x1 r1y1
    lassign [lindex $rails2 0] - r2y0 r2x1 r2y1
    set line_a [expr {$ax1 - 0.5}]
    set pad_y [expr {($ay0 + $ay1) / 2.0}]
    floor::rect via2 [expr {$ax1 - 0.9}] [expr {$ay0 + 0.1}] [expr {$ax1 - 0.1}] [expr {$ay1 - 0.1}]
    floor::rect metal3 [expr {$ax1 - 1.0}] $ay0 $ax1 $ay1
    set rail_y [expr {($r1y0 + $r1y1) / 2.0}]
    floor::line $line_a $rail_y $pad_y 1.0
    floor::rect metal3 [expr {$r1x1 - 0.5}] $r1y0 [expr {$line_a + 0.5}] $r1y1
    set line_b [expr {$bx1 - 0.5}]
    set rail_y [expr {($r2y0 + $r2y1) / 2.0}]
    floor::rect metal2 [expr {$line_b - 0.5}] [expr {($by0 + $by1) / 2.0}] [expr {$line_b + 0.5}] $r2y1
    floor::rect metal2 [expr {$r2x1 - 0.5}] $r2y0 [expr {$line_b + 0.5}] $r2y1

    # pins on the block's edges, each where its two arrays meet
    set number 0
    set junction [expr {($junction_x0 + $mp_core_x0) / 2.0}]
    set mid [expr {($block_y0 + $block_y1) / 2.0}]
    set strip_mid [expr {($strip_m5_y0 + $strip_m5_y1) / 2.0}]
    floor::label vac1 metal5 [expr {$junction - 1.0}] 0 [expr {$junction + 1.0}] 2.0 [incr number]
    floor::label vac2 metal5 [expr {$junction - 1.0}] [expr {$height - 2.0}] [expr {$junction + 1.0}] $height [incr number]
    floor::label vdc metal5 [expr {$width - 2.0}] [expr {$strip_mid - 1.0}] $width [expr {$strip_mid + 1.0}] [incr number]
    lassign [dict get $bias tracks vctl] vy vw
    floor::rect metal4 $bus_vctl [expr {$vy - 0.4}] $width [expr {$vy + 0.4}]
    floor::label vctl metal4 [expr {$width - 0.8}] [expr {$vy - 0.4}] $width [expr {$vy + 0.4}] [incr number]
    floor::label gnd metal5 0 [expr {$mid - 1.0}] 2.0 [expr {$mid + 1.0}] [incr number]
    if {$top eq "rectifier_ea"} {
        # each offset control at its track's left end, over the cell's own label
        foreach side {1 2} group [list $ctl1 $ctl2] {
            foreach {port net} $::ties {
                lassign [dict get $group tracks $port$side] y w
                set xl $::label_x($port)
                floor::label $port$side metal4 [expr {$xl - 0.25}] [expr {$y - $w / 2.0}] [expr {$xl + 0.25}] [expr {$y + $w / 2.0}] [incr number]
            }
        }
    }
    return [list $width $height]
}

place::build $top $gds {draw $top $schematic}
