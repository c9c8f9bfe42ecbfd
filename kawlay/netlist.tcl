namespace eval kawlay::netlist {
    variable models {
        nfet_g5v0d10v5 sky130_fd_pr__nfet_g5v0d10v5
        pfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5
    }
}

# the name parameter, or the generator's own name when it is empty
proc kawlay::netlist::subckt_name {checked default} {
    set name [dict get $checked name]
    return [expr {$name eq {} ? $default : $name}]
}

proc kawlay::netlist::number {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# one device line, parallel fingers folded into m
proc kawlay::netlist::device {params {nodes {d g s b}} {instance XM1}} {
    variable models
    set params [kawlay::params::mos $params]
    if {[llength $nodes] != 4} {
        return -code error "kawlay::netlist::device: nodes must name d g s b, got \"$nodes\""
    }
    set model [dict get $models [dict get $params device]]
    set count [expr {[dict get $params nf] * [dict get $params nrow]}]
    return [format "%s %s %s W=%s L=%s m=%d" $instance [join $nodes] $model \
            [number [dict get $params w]] [number [dict get $params l]] $count]
}

proc kawlay::netlist::mos {params} {
    set checked [kawlay::params::mos $params]
    set name [subckt_name $checked kawlay_mos]
    set lines [list ".subckt $name d g s b" [device $params] ".ends $name"]
    return "[join $lines \n]\n"
}

# a ring holds no device, only its two nets
proc kawlay::netlist::guard {params} {
    set checked [kawlay::params::guard $params]
    set name [subckt_name $checked kawlay_guard]
    set ports [list [dict get $checked pnet] [dict get $checked nnet]]
    return ".subckt $name [join $ports]\n.ends $name\n"
}

# segments in series as one device of the summed length, which is what LVS merges them into
proc kawlay::netlist::res {params {nodes {p n gnd}} {instance XR1}} {
    set params [kawlay::params::res $params]
    if {[llength $nodes] != 3} {
        return -code error "kawlay::netlist::res: nodes must name p n and the substrate, got \"$nodes\""
    }
    set model sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f [dict get $params w]]]
    set length [expr {[dict get $params nseg] * [dict get $params l]}]
    return [format "%s %s %s L=%s m=1" $instance [join $nodes] $model [number $length]]
}

# the body taps sit on the source busses, so the body is the source
proc kawlay::netlist::power {params} {
    set checked [kawlay::params::power $params]
    set name [subckt_name $checked kawlay_power]
    set mos [dict create device [dict get $checked device] w [dict get $checked w] l [dict get $checked l] \
            nf [expr {[dict get $checked nf] * [dict get $checked units]}]]
    set rings [list [dict get $checked pnet] [dict get $checked nnet]]
    set lines [list ".subckt $name d g s [join $rings]" [device $mos {d g s s}] ".ends $name"]
    return "[join $lines \n]\n"
}

# The switch and its two dummies, each dummy's source and drain on one
# terminal. The proc hides Tcl's switch command from the namespace, which
# must call ::switch.
proc kawlay::netlist::switch {params {nodes {a b ph phb body}} {prefix XM}} {
    variable models
    set params [kawlay::params::switch $params]
    if {[llength $nodes] != 5} {
        return -code error "kawlay::netlist::switch: nodes must name a b ph phb body, got \"$nodes\""
    }
    lassign $nodes a b ph phb body
    set model [dict get $models [dict get $params device]]
    set w [dict get $params w]
    set half [expr {round($w * 1000) / 2 / 1000.0}]
    set l [number [dict get $params l]]
    set lines {}
    foreach {instance terminals width} [list 1 [list $a $ph $b] $w 2 [list $a $phb $a] $half 3 [list $b $phb $b] $half] {
        lappend lines [format "%s%d %s %s %s W=%s L=%s m=1" $prefix $instance [join $terminals] $body \
                $model [number $width] $l]
    }
    return [join $lines \n]
}

proc kawlay::netlist::switch_subckt {params} {
    set checked [kawlay::params::switch $params]
    set name [subckt_name $checked kawlay_switch]
    return ".subckt $name a b ph phb body\n[switch $params]\n.ends $name\n"
}

# Active units as one device of m units. Magic extracts a dummy whose plates
# share a net as a device, so the dummies are one more line, named with a D
# before the instance number.
proc kawlay::netlist::mim {params {nodes {}} {instance XC1}} {
    set params [kawlay::params::mim $params]
    set ring [dict get $params dummy]
    set ports [expr {$ring ? [list top bottom [dict get $params dnet]] : {top bottom}}]
    if {$nodes eq {}} {
        set nodes $ports
    }
    if {[llength $nodes] != [llength $ports]} {
        return -code error "kawlay::netlist::mim: nodes must name [join $ports { }], got \"$nodes\""
    }
    set size [format "W=%s L=%s" [number [dict get $params w]] [number [dict get $params l]]]
    set nx [dict get $params nx]
    set ny [dict get $params ny]
    set lines [list [format "%s %s %s sky130_fd_pr__cap_mim_m3_1 %s m=%d" $instance \
            [lindex $nodes 0] [lindex $nodes 1] $size [expr {$nx * $ny}]]]
    if {$ring} {
        regexp {^(.*?)([0-9]*)$} $instance -> stem number
        set dummy [lindex $nodes 2]
        lappend lines [format "%sD%s %s %s sky130_fd_pr__cap_mim_m3_1 %s m=%d" $stem $number \
                $dummy $dummy $size [expr {2 * $nx + 2 * $ny + 4}]]
    }
    return [join $lines \n]
}

proc kawlay::netlist::mim_subckt {params} {
    set checked [kawlay::params::mim $params]
    set name [subckt_name $checked kawlay_mim]
    set ports {top bottom}
    if {[dict get $checked dummy]} {
        lappend ports [dict get $checked dnet]
    }
    return ".subckt $name [join $ports]\n[mim $params]\n.ends $name\n"
}
