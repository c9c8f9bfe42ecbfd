package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc switch_refusal {params} {
    catch {kawlay::params::switch $params} message
    return $message
}

proc switch_plan {params} {
    kawlay::plan::switch [kawlay::params::switch $params]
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

# width, with the dummies at w/2
test switch-w-1 {the smallest switch has dummies at the device minimum} -body {
    dict get [kawlay::params::switch {w 0.84}] w
} -result 0.84
test switch-w-2 {a switch whose dummies fall under 0.42 um is refused by name} -body {
    switch_refusal {w 0.83}
} -result {kawlay::switch: parameter w = 0.83 is under the minimum of 0.840 um (the dummies' w/2 must be at least 0.420 um)}
test switch-w-3 {a width whose half is off the grid is refused by name} -body {
    list [dict get [kawlay::params::switch {w 0.85}] w] [switch_refusal {w 0.845}]
} -result {0.85 {kawlay::switch: parameter w = 0.845 is refused: the dummies' w/2 = 0.4225 um is off the 0.005 um grid}}
test switch-w-4 {a width off the grid is refused by name} -body {
    switch_refusal {w 8.4025}
} -match glob -result {*parameter w = 8.4025 is off the 0.005 um grid}
test switch-w-5 {28 um is accepted and just over refused} -body {
    list [dict get [kawlay::params::switch {w 28}] w] [switch_refusal {w 28.01}]
} -match glob -result {28 *parameter w = 28.01 is over the maximum of 28.000 um*}
test switch-w-6 {a missing or garbled width is refused} -body {
    list [switch_refusal {w {}}] [switch_refusal {w 8,4}]
} -match glob -result {*parameter w = "" is not a number* *parameter w = "8,4" is not a number*}

# length
test switch-l-1 {0.5 um is accepted and just under refused} -body {
    list [dict get [kawlay::params::switch {l 0.5}] l] [switch_refusal {l 0.495}]
} -match glob -result {0.5 *parameter l = 0.495 is under the minimum of 0.500 um*}
test switch-l-2 {20 um is accepted and just over refused} -body {
    list [dict get [kawlay::params::switch {l 20}] l] [switch_refusal {l 20.005}]
} -match glob -result {20 *parameter l = 20.005 is over the maximum of 20.000 um*}
test switch-l-3 {a length off the grid is refused by name} -body {
    switch_refusal {l 0.5025}
} -match glob -result {*parameter l = 0.5025 is off the 0.005 um grid*}

# device, kit and the dict
test switch-device-1 {both thick-oxide devices are accepted} -body {
    lmap device {nfet_g5v0d10v5 pfet_g5v0d10v5} {dict get [kawlay::params::switch [list device $device]] device}
} -result {nfet_g5v0d10v5 pfet_g5v0d10v5}
test switch-device-2 {a thin-oxide device is refused by name} -body {
    switch_refusal {device nfet_01v8}
} -match glob -result {kawlay::switch: parameter device = nfet_01v8 is not supported*}
test switch-kit-1 {another kit is refused by name} -body {
    switch_refusal {kit nokit}
} -match glob -result {kawlay::switch: parameter kit = nokit is not supported*}
test switch-unknown-1 {an unknown parameter is refused by name} -body {
    switch_refusal {nf 2}
} -match glob -result {*unknown parameter nf*}
test switch-dict-1 {a parameter list of odd length is refused} -body {
    switch_refusal {w 8.4 l}
} -match glob -result {*parameters must be a dict*}
test switch-defaults-1 {defaults fill what is not given} -body {
    set params [kawlay::params::switch {}]
    list [dict get $params device] [dict get $params w] [dict get $params l]
} -result {nfet_g5v0d10v5 8.4 0.5}

# geometry
test switch-plan-1 {dummies are w/2 high and the switch w} -body {
    set shapes [dict get [switch_plan {w 8.4 l 0.5}] shapes]
    lmap shape [lsearch -all -inline -index 0 $shapes mvndiff] {lrange $shape 1 4}
} -result {{0 0 865 4200} {865 0 1935 8400} {1935 0 2800 4200}}
test switch-plan-2 {the diffusion steps up 0.08 um past each dummy gate} -body {
    set plan [switch_plan {w 2 l 1}]
    lassign [dict get $plan gates] dummy_a gate dummy_b
    set diffs [lsearch -all -inline -index 0 [dict get $plan shapes] mvndiff]
    list [expr {[lindex $diffs 1 1] - ($dummy_a + 1000)}] [expr {$dummy_b - [lindex $diffs 2 1]}]
} -result {80 80}
test switch-plan-3 {the row is 1.3 um plus three gate lengths} -body {
    lmap l {0.5 1 20} {dict get [switch_plan [list l $l]] length}
} -result {2800 4300 61300}
test switch-plan-4 {odd sizes stay on the grid} -body {
    off_grid [dict get [switch_plan {device pfet_g5v0d10v5 w 0.85 l 0.505}] shapes]
} -result {}
test switch-plan-5 {pins are on metal in port order} -body {
    set pins [dict get [switch_plan {w 8.4}] pins]
    list [dict keys $pins] [lmap name [dict keys $pins] {lsort -unique [lmap shape [dict get $pins $name] {lindex $shape 0}]}]
} -result {{a b ph phb body} {metal2 metal2 metal1 metal1 metal1}}
test switch-plan-6 {a and b each join the full-height contact of the switch} -body {
    set pins [dict get [switch_plan {w 8.4 l 0.5}] pins]
    list [dict get $pins a] [dict get $pins b]
} -result {{{metal2 15 0 1140 4200} {metal2 880 0 1140 8400}} {{metal2 1660 0 2785 4200} {metal2 1660 0 1920 8400}}}
test switch-plan-7 {the tap ring closes round the row} -body {
    set shapes [dict get [switch_plan {w 2 l 1}] shapes]
    lmap shape [lsearch -all -inline -index 0 $shapes mvpsd] {lrange $shape 1 4}
} -result {{-835 -1000 -545 3000} {4845 -1000 5135 3000} {-835 -1000 5135 -710} {-835 2710 5135 3000}}
test switch-plan-8 {a pfet well encloses its tap ring} -body {
    set shapes [dict get [switch_plan {device pfet_g5v0d10v5 w 2 l 1}] shapes]
    list [lrange [lsearch -inline -index 0 $shapes nwell] 1 4] [llength [lsearch -all -index 0 $shapes mvnsd]]
} -result {{-1165 -1330 5465 3330} 4}

cleanupTests
