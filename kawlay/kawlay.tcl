namespace eval kawlay {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {params plan array plan_switch plan_mim netlist draw mos guard res power switch mim} {
    source [file join $kawlay::home $part.tcl]
}
unset part

package provide kawlay 0.1
