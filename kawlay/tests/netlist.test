package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

test netlist-1 {an nfet subcircuit folds its fingers into m} -body {
    kawlay::netlist::mos {w 5 nf 2 name kn2}
} -result ".subckt kn2 d g s b\nXM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 m=2\n.ends kn2\n"

test netlist-2 {rows multiply m} -body {
    kawlay::netlist::device {device pfet_g5v0d10v5 w 20 l 0.6 nf 8 nrow 3}
} -result "XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.6 m=24"

test netlist-3 {nodes and instance name are the caller's} -body {
    kawlay::netlist::device {w 0.42 nf 1} {vac1 gn gnd gnd} XMN1
} -result "XMN1 vac1 gn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=1"

test netlist-4 {the netlister refuses what the generator refuses} -body {
    kawlay::netlist::mos {w 0.415}
} -returnCodes error -match glob -result {*parameter w = 0.415*}

test netlist-5 {a subcircuit without a name gets the default one} -body {
    lindex [split [kawlay::netlist::mos {w 2.005 nf 3}] \n] 1
} -result "XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=2.005 L=0.5 m=3"

test netlist-6 {a guard ring has its two nets and no device} -body {
    kawlay::netlist::guard {box {0 0 5 5} pnet gnd nnet vdc name ring}
} -result ".subckt ring gnd vdc\n.ends ring\n"

test netlist-7 {a resistor is one device of its whole length} -body {
    kawlay::netlist::res {w 0.35 l 14.33 nseg 3}
} -result "XR1 p n gnd sky130_fd_pr__res_xhigh_po_0p35 L=42.99 m=1"

test netlist-8 {the width picks the model} -body {
    lmap w {0.69 1.41 2.85 5.73} {lindex [kawlay::netlist::res [list w $w l 2]] 4}
} -result {sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73}

test netlist-9 {nodes and instance name are the caller's} -body {
    kawlay::netlist::res {w 0.35 l 20} {vref fb gnd} XRF
} -result "XRF vref fb gnd sky130_fd_pr__res_xhigh_po_0p35 L=20 m=1"

test netlist-10 {the resistor netlister refuses what the generator refuses} -body {
    kawlay::netlist::res {w 0.7}
} -returnCodes error -match glob -result {*parameter w = 0.7*}

test netlist-11 {a power array is one device of all its fingers, body on the source} -body {
    kawlay::netlist::power {nf 30 units 4 device pfet_g5v0d10v5 contacts 1 name mp}
} -result ".subckt mp d g s gnd vdc\nXM1 d g s s sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 m=120\n.ends mp\n"
test netlist-12 {the power netlister refuses a ringless array} -body {
    kawlay::netlist::power {guard 0}
} -returnCodes error -match glob -result {*parameter guard = 0 is refused*}

# switch
test netlist-switch-1 {a switch and its dummies at half width} -body {
    kawlay::netlist::switch {w 8.4 l 0.5}
} -result "XM1 a ph b body sky130_fd_pr__nfet_g5v0d10v5 W=8.4 L=0.5 m=1
XM2 a phb a body sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=0.5 m=1
XM3 b phb b body sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=0.5 m=1"
test netlist-switch-2 {a pfet switch with the caller's nodes and prefix} -body {
    kawlay::netlist::switch {device pfet_g5v0d10v5 w 2 l 1} {vin hold s sb vdc} XMS
} -result "XMS1 vin s hold vdc sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 m=1
XMS2 vin sb vin vdc sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 m=1
XMS3 hold sb hold vdc sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 m=1"
test netlist-switch-3 {the subcircuit carries the five ports} -body {
    kawlay::netlist::switch_subckt {w 0.85 l 0.5 name sw}
} -result ".subckt sw a b ph phb body
XM1 a ph b body sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5 m=1
XM2 a phb a body sky130_fd_pr__nfet_g5v0d10v5 W=0.425 L=0.5 m=1
XM3 b phb b body sky130_fd_pr__nfet_g5v0d10v5 W=0.425 L=0.5 m=1
.ends sw
"
test netlist-switch-4 {four nodes are refused} -body {
    kawlay::netlist::switch {w 8.4} {a b ph phb}
} -returnCodes error -result {kawlay::netlist::switch: nodes must name a b ph phb body, got "a b ph phb"}
test netlist-switch-5 {the switch netlister refuses what the generator refuses} -body {
    kawlay::netlist::switch_subckt {w 0.83}
} -returnCodes error -match glob -result {*parameter w = 0.83 is under the minimum*}

# mim
test netlist-mim-1 {one unit in its ring, the dummies one line on their net} -body {
    kawlay::netlist::mim {w 10 l 10}
} -result "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XCD1 gnd gnd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=8"
test netlist-mim-2 {a bare array is one line} -body {
    kawlay::netlist::mim {w 2 l 2 nx 2 ny 3 dummy 0} {} XCH
} -result "XCH top bottom sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=6"
test netlist-mim-3 {the dummy line takes its name from the instance} -body {
    list [kawlay::netlist::mim {w 2.005 l 3.005 nx 2 ny 2 dnet vss} {h gnd vss} XC12] \
            [lindex [split [kawlay::netlist::mim {w 4 l 6} {} XCH] \n] 1 0]
} -result {{XC12 h gnd sky130_fd_pr__cap_mim_m3_1 W=2.005 L=3.005 m=4
XCD12 vss vss sky130_fd_pr__cap_mim_m3_1 W=2.005 L=3.005 m=12} XCHD}
test netlist-mim-4 {the subcircuit has the dummy net as its third port} -body {
    list [kawlay::netlist::mim_subckt {w 4 l 6 nx 3 ny 2 dnet vss name ch}] \
            [kawlay::netlist::mim_subckt {w 2 l 2 nx 2 ny 3 dummy 0}]
} -result {{.subckt ch top bottom vss
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=6
XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=14
.ends ch
} {.subckt kawlay_mim top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=6
.ends kawlay_mim
}}
test netlist-mim-5 {nodes that miss the dummy net are refused} -body {
    kawlay::netlist::mim {w 10 l 10} {top bottom}
} -returnCodes error -result {kawlay::netlist::mim: nodes must name top bottom gnd, got "top bottom"}
test netlist-mim-6 {the mim netlister refuses what the generator refuses} -body {
    kawlay::netlist::mim {nx 0}
} -returnCodes error -match glob -result {*parameter nx = 0 is under the minimum of 1*}

cleanupTests
