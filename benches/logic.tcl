source [file join [file dirname [info script]] link.tcl]

set vdd [link::setting VDD]
set period [expr {1.0 / $link::fs}]

# the bias of the block from its schematic, since the logic cell has none of its own
set handle [open [file join $link::root cells rectifier.spice]]
set schematic [read $handle]
close $handle
if {![regexp {(?w)^\.subckt bias .*?^\.ends bias$} $schematic bias]} {
    link::fail "cells/rectifier.spice has no subcircuit bias"
}

# gn pulses as the driver gives them at 3.0 V and 500 ohm: 1 ns edges, 13 ns high
set high 13e-9
set edge 1e-9
set start 5e-9
set cycles 4
set loads {s_hold 60f s_on_sample 30f s_off 5f s_on 5f}

set lines [list "* timing logic of one active diode" ".include \"[link::setting HEADER]\"" \
        ".include \"[link::setting NETLIST]\"" $bias \
        "vvctl vctl 0 $vdd" "xbias vbp vctl 0 hold bias" \
        "vgn gn 0 pulse(0 $vdd $start $edge $edge $high $period)" \
        "vpull pull 0 $vdd" "rout pull out 100k" \
        "xdut gn out vbp vctl 0 s_block s_hold s_on_sample s_off s_on logic"]
foreach {net load} $loads {
    lappend lines "c$net $net 0 $load"
}
set first [expr {$start + ($cycles - 2) * $period}]
set stop [expr {$start + ($cycles - 1) * $period}]
lappend lines ".option method=gear" ".tran 10p [expr {$cycles * $period}] 0 20p" \
        ".meas tran gate_fall when v(gn)=[expr {$vdd / 2}] fall=[expr {$cycles - 1}]" \
        ".meas tran gate_rise when v(gn)=[expr {$vdd / 2}] rise=$cycles" \
        ".meas tran block_rise when v(s_block)=[expr {$vdd / 2}] rise=[expr {$cycles - 1}]" \
        ".meas tran block_fall when v(s_block)=[expr {$vdd / 2}] fall=[expr {$cycles - 1}]" \
        ".meas tran hold_rise when v(s_hold)=[expr {$vdd / 2}] rise=[expr {$cycles - 1}]" \
        ".meas tran hold_fall when v(s_hold)=[expr {$vdd / 2}] fall=[expr {$cycles - 1}]" \
        ".meas tran sample_rise when v(s_on_sample)=[expr {$vdd / 2}] rise=[expr {$cycles - 1}]" \
        ".meas tran sample_fall when v(s_on_sample)=[expr {$vdd / 2}] fall=$cycles" \
        ".meas tran out_low find v(out) when v(s_hold)=[expr {$vdd / 2}] rise=[expr {$cycles - 1}]" \
        ".meas tran iq avg i(vvctl) from=$first to=$stop" \
        ".end"
set log [link::ngspice logic [join $lines \n]]
set found [link::measures $log {gate_fall gate_rise block_rise block_fall hold_rise hold_fall sample_rise sample_fall out_low iq}]
foreach name [dict keys $found] {
    set $name [dict get $found $name]
}

# every edge must follow the gate fall of the same cycle, or the logic has lost its order
foreach name {block_rise hold_rise hold_fall sample_rise} {
    if {[set $name] <= $gate_fall || [set $name] > $gate_fall + $period} {
        link::fail "$name at [set $name] s is not within the cycle that starts at the gate fall, $gate_fall s"
    }
}
puts "block_ns = [format %.4g [expr {($block_fall - $block_rise) * 1e9}]]"
puts "block_delay_ns = [format %.4g [expr {($block_rise - $gate_fall) * 1e9}]]"
puts "hold_delay_ns = [format %.4g [expr {($hold_rise - $gate_fall) * 1e9}]]"
puts "hold_ns = [format %.4g [expr {($hold_fall - $hold_rise) * 1e9}]]"
puts "hold_end_ns = [format %.4g [expr {($block_fall - $hold_fall) * 1e9}]]"
puts "hold_gap_ns = [format %.4g [expr {($sample_rise - $hold_fall) * 1e9}]]"
puts "sample_end_ns = [format %.4g [expr {($sample_fall - $gate_rise) * 1e9}]]"
puts "out_low_v = [format %.4g $out_low]"
puts "iq_ua = [format %.4g [expr {-$iq * 1e6}]]"
