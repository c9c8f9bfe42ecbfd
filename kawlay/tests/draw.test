package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set gds_dir [file join $repo build kawlay tests]

proc drc_errors {cell} {
    magic::load $cell
    magic::select top cell
    magic::drc check
    magic::drc catchup
    set total 0
    foreach entry [magic::drc listall count] {
        incr total [lindex $entry 1]
    }
    return $total
}

proc draw_clean {cell params} {
    global gds_dir
    file mkdir $gds_dir
    set result [kawlay::mos [dict merge $params [list name $cell]]]
    magic::gds write [file join $gds_dir $cell.gds]
    return [drc_errors $cell]
}

proc res_clean {cell params} {
    global gds_dir
    file mkdir $gds_dir
    kawlay::res [dict merge $params [list name $cell]]
    magic::gds write [file join $gds_dir $cell.gds]
    return [drc_errors $cell]
}

proc ringed_clean {cell device} {
    global gds_dir
    file mkdir $gds_dir
    magic::cellname create $cell
    magic::load $cell
    set result [kawlay::mos $device]
    kawlay::guard [list box [dict get $result bbox]]
    magic::gds write [file join $gds_dir $cell.gds]
    return [drc_errors $cell]
}

if {[testConstraint magic]} {
    magic::drc style drc(full)
}

# clean cells under the full rules
test draw-1 {smallest nfet with its tap} -constraints magic -body {
    draw_clean kt_n1 {w 0.42 nf 1 tap 1}
} -result 0
test draw-2 {nfet of two 5 um fingers} -constraints magic -body {
    draw_clean kt_n2 {w 5 nf 2 tap 1}
} -result 0
test draw-3 {pfet of eight 20 um fingers with its well tapped} -constraints magic -body {
    draw_clean kt_p8 {device pfet_g5v0d10v5 w 20 nf 8 tap 1}
} -result 0
test draw-4 {nfet in two rows strapped at both ends} -constraints magic -body {
    draw_clean kt_n24 {w 20 nf 12 nrow 2 gatestrap both tap 1 railw 1}
} -result 0
test draw-5 {pfet in three rows with a long gate} -constraints magic -body {
    draw_clean kt_p9 {device pfet_g5v0d10v5 w 3 l 1 nf 3 nrow 3 gatestrap bottom tap 1}
} -result 0
test draw-6 {nfet inside the double ring} -constraints magic -body {
    ringed_clean kt_gn {w 5 nf 4 gatestrap both}
} -result 0
test draw-7 {pfet inside the double ring} -constraints magic -body {
    ringed_clean kt_gp {device pfet_g5v0d10v5 w 10 nf 6 tap 1 gatestrap both}
} -result 0
test draw-12 {a pfet well without a tap is caught} -constraints magic -body {
    expr {[draw_clean kt_p_open {device pfet_g5v0d10v5 w 2 nf 2}] > 0}
} -result 1

# ports and refusals
test draw-8 {ports are numbered d g s b} -constraints magic -body {
    magic::load kt_n2
    magic::select top cell
    lmap name {d g s b} {magic::port $name index}
} -result {1 2 3 4}
test draw-9 {ring ports carry the net names} -constraints magic -body {
    magic::load kt_gn
    magic::select top cell
    lmap name {gnd vdc} {expr {[magic::port $name index] > 0}}
} -result {1 1}
test draw-10 {a refused parameter draws nothing} -constraints magic -body {
    list [catch {kawlay::mos {name kt_refused w 0.415}} message] \
            [magic::cellname list exists kt_refused] [string match *w* $message]
} -result {1 0 1}
test draw-11 {the returned pins are um rectangles on metal} -constraints magic -body {
    set result [kawlay::mos {name kt_pins w 2 nf 2 tap 1}]
    list [dict get $result layers] [lindex [dict get $result pins] 1 0] [dict get $result pitch]
} -result {{d metal2 g metal1 s metal2 b metal1} {0.000 2.520 1.850 3.020} 0.780}

# resistors
test draw-13 {one resistor segment} -constraints magic -body {
    res_clean kt_r1 {w 0.35 l 20}
} -result 0
test draw-14 {three segments joined on metal1} -constraints magic -body {
    res_clean kt_r3 {w 0.35 l 14.33 nseg 3}
} -result 0
test draw-15 {shortest segments of the widest resistor} -constraints magic -body {
    res_clean kt_r5 {w 5.73 l 0.51 nseg 2}
} -result 0
test draw-16 {resistor ports are numbered p n} -constraints magic -body {
    magic::load kt_r3
    magic::select top cell
    lmap name {p n} {magic::port $name index}
} -result {1 2}
test draw-17 {a resistor returns its pins and length} -constraints magic -body {
    set result [kawlay::res {name kt_rpins w 0.69 l 5 nseg 2}]
    list [dict get $result bbox] [dict get $result pins] [dict get $result layers] [dict get $result length]
} -result {{0.000 0.000 1.860 9.160} {p {{0.000 0.000 0.690 2.160}} n {{1.170 0.000 1.860 2.160}}} {p metal1 n metal1} 10.000}

# power arrays
proc power_clean {cell params} {
    global gds_dir
    file mkdir $gds_dir
    kawlay::power [dict merge $params [list name $cell]]
    magic::gds write [file join $gds_dir $cell.gds]
    return [drc_errors $cell]
}
test draw-18 {nfet power array with two contact columns and sense taps} -constraints magic -body {
    power_clean kt_pn {w 5 nf 8 contacts 2 sense {{d high 2} {s low 3}}}
} -result 0
test draw-19 {turned pfet array of two units, drain on metal5, one strap} -constraints magic -body {
    power_clean kt_pp {device pfet_g5v0d10v5 w 10 nf 6 units 2 contacts 1 top d rotate 1 straps low}
} -result 0
test draw-20 {a power array refused for its ring draws nothing} -constraints magic -body {
    list [catch {kawlay::power {name kt_bare guard 0}} message] [magic::cellname list exists kt_bare]
} -result {1 0}
test draw-21 {power ports are numbered d g s and the ring nets} -constraints magic -body {
    magic::load kt_pn
    magic::select top cell
    lmap name {d g s gnd vdc} {magic::port $name index}
} -result {1 2 3 4 5}

# switches and capacitor arrays
proc generated_clean {kind cell params} {
    global gds_dir
    file mkdir $gds_dir
    set result [kawlay::$kind [dict merge $params [list name $cell]]]
    magic::gds write [file join $gds_dir $cell.gds]
    return [list [drc_errors $cell] [dict get $result bbox]]
}

proc port_names {cell} {
    magic::load $cell
    magic::select top cell
    set last [magic::port last]
    set names {}
    for {set index 1} {$index <= $last} {incr index} {
        lappend names [magic::port $index name]
    }
    return [list $last $names]
}

test draw-22 {nfet switch for the sampling paths} -constraints magic -body {
    generated_clean switch kt_sw_n {w 8.4 l 0.5}
} -result {0 {-0.835 -1.020 3.635 9.420}}
test draw-23 {pfet switch with a long gate and its well tapped} -constraints magic -body {
    generated_clean switch kt_sw_p {device pfet_g5v0d10v5 w 2 l 1}
} -result {0 {-1.165 -1.330 5.465 3.330}}
test draw-24 {the widest and longest switch keeps the latch-up rule} -constraints magic -body {
    generated_clean switch kt_sw_big {w 28 l 20}
} -result {0 {-0.835 -1.020 62.135 29.020}}
test draw-34 {a switch just past the width limit breaks the latch-up rule} -constraints magic -body {
    set params [kawlay::params::switch {w 28 l 20 name kt_sw_over}]
    dict set params w 28.5
    kawlay::draw::cell kawlay::switch $params [kawlay::plan::switch $params] {a b ph phb body}
    expr {[drc_errors kt_sw_over] > 0}
} -result 1
test draw-25 {switch ports are a b ph phb body} -constraints magic -body {
    port_names kt_sw_n
} -result {5 {a b ph phb body}}
test draw-26 {a switch returns its pins on metal} -constraints magic -body {
    set result [kawlay::switch {name kt_sw_pins w 0.84 origin {1 2}}]
    list [dict get $result layers] [dict get $result pins a] [dict get $result length]
} -result {{a metal2 b metal2 ph metal1 phb metal1 body metal1} {{1.015 2.000 2.140 2.420} {1.880 2.000 2.140 2.840}} 2.800}
test draw-27 {a refused switch draws nothing} -constraints magic -body {
    list [catch {kawlay::switch {name kt_sw_refused w 0.845}} message] \
            [magic::cellname list exists kt_sw_refused] [string match {*parameter w = 0.845*} $message]
} -result {1 0 1}

test draw-28 {one unit in its dummy ring} -constraints magic -body {
    generated_clean mim kt_mim_1 {w 10 l 10}
} -result {0 {-0.200 -0.200 36.200 36.200}}
test draw-29 {two by three units without a ring} -constraints magic -body {
    generated_clean mim kt_mim_23 {w 2 l 2 nx 2 ny 3 dummy 0}
} -result {0 {-0.200 -0.200 5.400 8.600}}
test draw-30 {odd units with the lane between two columns} -constraints magic -body {
    generated_clean mim kt_mim_22 {w 2.005 l 3.005 nx 2 ny 2 dnet vss}
} -result {0 {-0.200 -0.200 17.220 21.220}}
test draw-31 {capacitor ports are top, bottom and the dummy net} -constraints magic -body {
    list [port_names kt_mim_1] [port_names kt_mim_22] [port_names kt_mim_23]
} -result {{3 {top bottom gnd}} {3 {top bottom vss}} {2 {top bottom}}}
test draw-32 {a capacitor array returns its pins and dummy count} -constraints magic -body {
    set result [kawlay::mim {name kt_mim_pins w 4 l 6 nx 3}]
    list [dict get $result layers] [lindex [dict get $result pins] 3 0] [dict get $result pitch] [dict get $result dummies]
} -result {{top metal4 bottom metal3 gnd metal4} {12.340 -0.200 12.660 9.000} {7.000 9.000} 12}
test draw-33 {a refused capacitor array draws nothing} -constraints magic -body {
    list [catch {kawlay::mim {name kt_mim_refused w 1.995}} message] [magic::cellname list exists kt_mim_refused]
} -result {1 0}

cleanupTests
