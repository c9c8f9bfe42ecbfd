namespace eval kawlay::params {
    variable grid 5
    variable kits {sky130A}
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}

    # smallest drawn values in nm
    variable wmin 420
    variable lmin 500
    variable railmin 300
    variable ringmin 410

    # res_xhigh_po comes in these widths only
    variable res_widths {350 690 1410 2850 5730}

    # the drawn body is l - 0.16 and poly.1a wants 0.35 um of it in both directions
    variable res_lmin 510

    # cap_mim_m3_1 unit sides, the kit's device range (capm.1 alone allows 1 um)
    variable mim_min 2000
    variable mim_max 30000
}

proc kawlay::params::fail {who message} {
    return -code error -errorcode [list KAWLAY PARAM] "$who: $message"
}

# um value to integer nm, refusing a value off the 5 nm grid
proc kawlay::params::nm {who name value} {
    variable grid
    if {![string is double -strict $value]} {
        fail $who "parameter $name = \"$value\" is not a number"
    }
    set exact [expr {$value * 1000.0}]
    set whole [expr {round($exact)}]
    if {abs($exact - $whole) > 1e-6 || $whole % $grid != 0} {
        fail $who "parameter $name = $value is off the 0.005 um grid"
    }
    return $whole
}

proc kawlay::params::integer {who name value minimum maximum} {
    if {![string is integer -strict $value]} {
        fail $who "parameter $name = \"$value\" is not an integer"
    }
    if {$value < $minimum} {
        fail $who "parameter $name = $value is under the minimum of $minimum"
    }
    if {$value > $maximum} {
        fail $who "parameter $name = $value is over the maximum of $maximum"
    }
    return $value
}

proc kawlay::params::boolean {who name value} {
    if {![string is boolean -strict $value]} {
        fail $who "parameter $name = \"$value\" is not a boolean"
    }
    return [expr {$value ? 1 : 0}]
}

proc kawlay::params::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc kawlay::params::at_least {who name value limit} {
    set size [nm $who $name $value]
    if {$size < $limit} {
        fail $who "parameter $name = $value is under the minimum of [um $limit] um"
    }
    return $size
}

proc kawlay::params::at_most {who name size value limit} {
    if {$size > $limit} {
        fail $who "parameter $name = $value is over the maximum of [um $limit] um"
    }
}

# caller's dict over the defaults, refusing keys the generator does not know
proc kawlay::params::merge {who defaults params} {
    if {[llength $params] % 2 != 0} {
        fail $who "parameters must be a dict of name value pairs"
    }
    dict for {key value} $params {
        if {![dict exists $defaults $key]} {
            fail $who "unknown parameter $key (known: [join [dict keys $defaults] {, }])"
        }
    }
    return [dict merge $defaults $params]
}

proc kawlay::params::kit {who value} {
    variable kits
    if {$value ni $kits} {
        fail $who "parameter kit = $value is not supported (supported: [join $kits {, }])"
    }
    return $value
}

# label, origin and name, which every generator takes
proc kawlay::params::placement {who merged} {
    dict set merged label [boolean $who label [dict get $merged label]]
    origin $who [dict get $merged origin]

    set name [dict get $merged name]
    if {$name ne {} && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail $who "parameter name = \"$name\" is not a valid cell name"
    }
    return $merged
}

proc kawlay::params::origin {who value} {
    if {[llength $value] != 2} {
        fail $who "parameter origin = \"$value\" must be two numbers {x y}"
    }
    lassign $value x y
    return [list [nm $who origin $x] [nm $who origin $y]]
}

proc kawlay::params::mos {params} {
    variable devices
    variable wmin
    variable lmin
    variable railmin
    set who kawlay::mos

    set defaults {
        kit sky130A device nfet_g5v0d10v5 w 1 l 0.5 nf 1 nrow 1
        gatestrap top tap 0 railw 0.5 name {} origin {0 0} label 1
    }
    set merged [merge $who $defaults $params]

    kit $who [dict get $merged kit]
    set device [dict get $merged device]
    if {$device ni $devices} {
        fail $who "parameter device = $device is not supported (supported: [join $devices {, }])"
    }

    set w [dict get $merged w]
    set width [at_least $who w $w $wmin]
    at_most $who w $width $w 100000
    set l [dict get $merged l]
    set length [at_least $who l $l $lmin]
    at_most $who l $length $l 20000
    integer $who nf [dict get $merged nf] 1 400
    integer $who nrow [dict get $merged nrow] 1 40
    set rail [at_least $who railw [dict get $merged railw] $railmin]
    at_most $who railw $rail [dict get $merged railw] 20000

    set strap [dict get $merged gatestrap]
    if {$strap ni {top bottom both}} {
        fail $who "parameter gatestrap = $strap must be top, bottom or both"
    }
    dict set merged tap [boolean $who tap [dict get $merged tap]]
    return [placement $who $merged]
}

proc kawlay::params::guard {params} {
    variable ringmin
    set who kawlay::guard

    set defaults {
        kit sky130A box {} width 0.41 nwidth 0.41 space 0.5 gap 1.1
        pnet gnd nnet vdc name {} origin {0 0} label 1
    }
    set merged [merge $who $defaults $params]

    kit $who [dict get $merged kit]
    set box [dict get $merged box]
    if {$box eq {}} {
        fail $who "parameter box is missing"
    }
    if {[llength $box] != 4} {
        fail $who "parameter box = \"$box\" must be four numbers {x0 y0 x1 y1}"
    }
    set corners {}
    foreach value $box {
        lappend corners [nm $who box $value]
    }
    lassign $corners x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        fail $who "parameter box = \"$box\" is empty (x1 <= x0 or y1 <= y0)"
    }

    at_least $who width [dict get $merged width] $ringmin
    at_least $who nwidth [dict get $merged nwidth] $ringmin
    at_least $who space [dict get $merged space] 0
    # n-tap to p-tap needs 0.76 um, with 0.33 um of n-well around the n-tap
    at_least $who gap [dict get $merged gap] 430

    foreach key {pnet nnet} {
        set net [dict get $merged $key]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
            fail $who "parameter $key = \"$net\" is not a valid net name"
        }
    }
    if {[dict get $merged pnet] eq [dict get $merged nnet]} {
        fail $who "parameters pnet and nnet name the same net"
    }
    return [placement $who $merged]
}

proc kawlay::params::res {params} {
    variable res_widths
    variable res_lmin
    set who kawlay::res

    set defaults {kit sky130A w 0.35 l 10 nseg 1 name {} origin {0 0} label 1}
    set merged [merge $who $defaults $params]

    kit $who [dict get $merged kit]
    set w [dict get $merged w]
    if {[nm $who w $w] ni $res_widths} {
        set known [lmap width $res_widths {string trimright [um $width] 0}]
        fail $who "parameter w = $w is not a width of res_xhigh_po (widths: [join $known {, }])"
    }
    set l [dict get $merged l]
    set length [at_least $who l $l $res_lmin]
    at_most $who l $length $l 500000
    integer $who nseg [dict get $merged nseg] 1 100
    return [placement $who $merged]
}

proc kawlay::params::power {params} {
    variable devices
    variable lmin
    variable ringmin
    set who kawlay::power

    set defaults {
        kit sky130A device nfet_g5v0d10v5 w 50 l 0.5 nf 22 units 1 contacts 2
        reach 5 top s rotate 0 straps {low high} sense {}
        guard 1 ringw 0.41 space 2.5 pnet gnd nnet vdc name {} origin {0 0} label 1
    }
    set merged [merge $who $defaults $params]

    kit $who [dict get $merged kit]
    set device [dict get $merged device]
    if {$device ni $devices} {
        fail $who "parameter device = $device is not supported (supported: [join $devices {, }])"
    }
    if {![string is boolean -strict [dict get $merged guard]] || ![dict get $merged guard]} {
        fail $who "parameter guard = [dict get $merged guard] is refused: a power device is drawn inside its double guard ring"
    }

    # 50 um keeps a finger's gate delay, contacted at both ends, near 0.05 ns
    set width [at_least $who w [dict get $merged w] 5000]
    at_most $who w $width [dict get $merged w] 50000
    set length [at_least $who l [dict get $merged l] $lmin]
    at_most $who l $length [dict get $merged l] 2000

    # 36 fingers between taps keep every diffusion within the 15 um latch-up reach
    integer $who nf [dict get $merged nf] 2 36
    if {[dict get $merged nf] % 2 != 0} {
        fail $who "parameter nf = [dict get $merged nf] must be even, so that both ends of a unit are sources"
    }
    integer $who units [dict get $merged units] 1 16
    integer $who contacts [dict get $merged contacts] 1 2

    # the bus pitch is reach less the gap, so reach under 1.5 um leaves no bus
    set reach [at_least $who reach [dict get $merged reach] 1500]
    at_most $who reach $reach [dict get $merged reach] 10000
    at_least $who ringw [dict get $merged ringw] $ringmin
    at_least $who space [dict get $merged space] 500

    if {[dict get $merged top] ni {d s}} {
        fail $who "parameter top = [dict get $merged top] must be d or s, the net of the metal5 plate"
    }
    dict set merged rotate [boolean $who rotate [dict get $merged rotate]]
    foreach side [dict get $merged straps] {
        if {$side ni {low high}} {
            fail $who "parameter straps = \"[dict get $merged straps]\" may hold only low and high"
        }
    }
    foreach entry [dict get $merged sense] {
        lassign $entry net side out
        if {[llength $entry] != 3 || $net ni {d s} || $side ni {low high} || ![string is double -strict $out] || $out < 1} {
            fail $who "parameter sense entry \"$entry\" must be {d|s low|high reach}, reach at least 1 um"
        }
    }

    foreach key {pnet nnet} {
        set net [dict get $merged $key]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net] || $net in {d g s}} {
            fail $who "parameter $key = \"$net\" is not a valid net name"
        }
    }
    if {[dict get $merged pnet] eq [dict get $merged nnet]} {
        fail $who "parameters pnet and nnet name the same net"
    }
    dict set merged guard 1
    return [placement $who $merged]
}

proc kawlay::params::device {who value} {
    variable devices
    if {$value ni $devices} {
        fail $who "parameter device = $value is not supported (supported: [join $devices {, }])"
    }
    return $value
}

# this proc hides Tcl's switch command from code in the namespace, which must call ::switch
proc kawlay::params::switch {params} {
    variable wmin
    variable lmin
    set who kawlay::switch

    set defaults {kit sky130A device nfet_g5v0d10v5 w 8.4 l 0.5 name {} origin {0 0} label 1}
    set merged [merge $who $defaults $params]

    kit $who [dict get $merged kit]
    device $who [dict get $merged device]

    # each dummy is w/2 wide, so w/2 is held to the grid and to the device minimum
    set w [dict get $merged w]
    set width [nm $who w $w]
    if {$width % 10 != 0} {
        fail $who "parameter w = $w is refused: the dummies' w/2 = [expr {$width / 2000.0}] um is off the 0.005 um grid"
    }
    if {$width / 2 < $wmin} {
        fail $who "parameter w = $w is under the minimum of [um [expr {2 * $wmin}]] um (the dummies' w/2 must be at least [um $wmin] um)"
    }
    # the tap strips over and under the row reach the middle of a 28 um switch
    # within the 15 um latch-up distance, whatever the length of the row
    at_most $who w $width $w 28000
    set l [dict get $merged l]
    set length [at_least $who l $l $lmin]
    at_most $who l $length $l 20000
    return [placement $who $merged]
}

proc kawlay::params::mim {params} {
    variable mim_min
    variable mim_max
    set who kawlay::mim

    set defaults {kit sky130A w 10 l 10 nx 1 ny 1 dummy 1 dnet gnd name {} origin {0 0} label 1}
    set merged [merge $who $defaults $params]

    kit $who [dict get $merged kit]
    foreach key {w l} {
        set value [dict get $merged $key]
        set size [at_least $who $key $value $mim_min]
        at_most $who $key $size $value $mim_max
    }
    integer $who nx [dict get $merged nx] 1 16
    integer $who ny [dict get $merged ny] 1 16
    dict set merged dummy [boolean $who dummy [dict get $merged dummy]]

    set net [dict get $merged dnet]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net] || $net in {top bottom}} {
        fail $who "parameter dnet = \"$net\" is not a valid net name"
    }
    return [placement $who $merged]
}
