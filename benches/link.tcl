namespace eval link {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fs 13.56e6
    variable c2_tuned 459.2
    variable rs2 1.0

    # every bench that restores a state must use the step it was made with: at 2 kohm, VDC settles
    # 9 mV lower with a 370 ps step than with 100 ps, and 0.6 mV higher with 50 ps
    variable maxstep 100p
}

proc link::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc link::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set; run this bench through signoff sim"
    }
    return $::env(SIGNOFF_$name)
}

proc link::read_table {path} {
    if {![file readable $path]} {
        fail "cannot read [file tail $path]; run make oppoint"
    }
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend lines $line
        }
    }
    close $handle
    set columns [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach name $columns value [split $line ,] {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

proc link::input_cap {} {
    variable root
    set rows [read_table [file join $root benches input_cap.csv]]
    if {[llength $rows] != 1 || ![string is double -strict [dict get [lindex $rows 0] cin_pf]]} {
        fail "benches/input_cap.csv must hold exactly one value of cin_pf"
    }
    return [dict get [lindex $rows 0] cin_pf]
}

proc link::c2_pf {cin} {
    variable c2_tuned
    return [format %.3f [expr {$c2_tuned - $cin}]]
}

# the key is corner, vdd and rl; numbers compare as numbers so 500 and 500.0 match
proc link::oppoint {table corner vdd rl} {
    variable root
    set key "corner=$corner vdd=$vdd rl=$rl"
    foreach row [read_table [file join $root $table]] {
        if {[dict get $row corner] eq $corner && [dict get $row vdd] == $vdd && [dict get $row rl] == $rl} {
            return $row
        }
    }
    fail "$table has no entry for $key; run make oppoint"
}

# a netlist that names itself extracted in its title lines is the block's layout
proc link::netlist_kind {} {
    set handle [open [setting NETLIST]]
    set head [read $handle 200]
    close $handle
    return [expr {[string match -nocase "*extracted*" $head] ? "extracted" : "schematic"}]
}

# primary is the source card, driving node p0
proc link::deck {primary rl c2 extra} {
    variable fs
    variable rs2
    set header [setting HEADER]
    set netlist [setting NETLIST]
    return [string map [list @PRIMARY@ $primary @RL@ $rl @C2@ $c2 @FS@ $fs @RS2@ $rs2 @HEADER@ $header @NETLIST@ $netlist @EXTRA@ $extra] {* rectifier on the inductive link
.include "@HEADER@"
.include "@NETLIST@"
.param fs=@FS@

* the inductor voltages jump where a stored state starts, and trap can stop there on a too-small step
.option method=gear
* the operating point goes straight to gmin stepping: its first direct iteration found another
* solution from a state of the block whose active diode has offset devices (vbp 2.62 V at vdc 3.11 V,
* -1.35 mA through vq, at tt, 3.0 V and 500 ohm), where gmin stepping found the working one. That
* solution, and one with 1.85 mA that gmin stepping found at tt and 3.3 V, had the joint between the
* two drawn segments of the bias's 50 um resistor near 1e14 V; post/reduce.py now joins such segments
* into one device and neither is found. The option stays because every stored state was made with it
.option noopiter

* primary, series tuned
@PRIMARY@
rs1 p0 p1 1
c1 p1 p2 137.8p
vsl1 p2 p3 0
l1 p3 0 1u

* secondary, parallel tuned
k12 l1 l2 0.05
vsl2 s1 s5 0
l2 s5 s3 0.3u
rs2 s3 s2 @RS2@
c2 s1 s2 @C2@p

* block with pin current sense
vs1 s1 vac1 0
vs2 s2 vac2 0
xdut vac1 vac2 vdc vctl 0 rectifier
vq vdc vctl 0
co vdc 0 2n
rl vdc 0 @RL@

@EXTRA@
.end
}]
}

# the primary with its amplitude on node amp, regulated toward vdd by an integrator on the VDC error
# (gain in volts per second per volt) until tfreeze and held after it; phase in degrees at t = 0.
# damping (seconds, volts of amplitude per volt per second) takes the rate of change of VDC, through
# four 1 MHz poles, off the amplitude until tfreeze. What is left of the 27 MHz ripple in the term
# moves VDC as an amplitude offset would: with two 1.5 MHz poles it put 20 mV peak to peak on the
# amplitude at 1e-7 s (ss_hot, 3.0 V, 500 ohm) and the amplitude the integrator settled on was 0.4 %
# short of the one that holds VDC without the term; with three 1 MHz poles VDC still fell 1.5 mV in
# the 60 cycles after the freeze at ss_hot and 3.0 V on both loads. The block and the
# link have an envelope mode of about 110 cycles that the integrator alone drives unstable: at ss_hot,
# 3.0 V and 500 ohm it decays with a time constant of about 900 cycles at a fixed amplitude, and at tt,
# 1.8 V and 2 kohm it does not decay (benches/README.md)
proc link::regulated {vdd gain tfreeze {phase 0} {damping 0}} {
    set amplitude [expr {$damping != 0 ? "v(amp) - (time < $tfreeze ? $damping * v(rgdv) : 0)" : "v(amp)"}]
    set primary [string map [list @VDD@ $vdd @GAIN@ $gain @TF@ $tfreeze @PHASE@ $phase @AMP@ $amplitude] \
{bp p0 0 v = max(@AMP@, 0) * sin(2 * pi * fs * time + @PHASE@ * pi / 180)
bint 0 amp i = time < @TF@ ? @GAIN@ * (@VDD@ - v(vdc)) : 0
camp amp 0 1
ramp amp 0 1e12}]
    if {$damping != 0} {
        append primary {
ergf1 rgf1 0 vdc 0 1
rrgf1 rgf1 rgf2 1k
crgf1 rgf2 0 159p
ergf2 rgf3 0 rgf2 0 1
rrgf2 rgf3 rgf4 1k
crgf2 rgf4 0 159p
ergf3 rgf5 0 rgf4 0 1
rrgf3 rgf5 rgf6 1k
crgf3 rgf6 0 159p
ergf4 rgf7 0 rgf6 0 1
rrgf4 rgf7 rgvf 1k
crgf4 rgvf 0 159p
brgd rgdv 0 v = ddt(v(rgvf))}
    }
    return $primary
}

# the set point of a regulated pass after one that aimed at target and ended with mean VDC mean: as far
# the other way as that pass missed vdd, by at most limit volts
proc link::next_target {target mean vdd limit} {
    foreach value [list $target $mean $vdd $limit] {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "next_target: $value is not a number"
        }
    }
    return [expr {$target - max(-$limit, min($limit, $mean - $vdd))}]
}

# the bias's inner nets as the deck names them: the schematic has them in xbias, the layout labels them
# bias_x, bias_y and bias_z, and signoff's own extractions name them after the schematic, xbias_x and on
proc link::bias_nodes {} {
    if {[netlist_kind] ne "extracted"} {
        return {bias_x_v xdut.xbias.x bias_y_v xdut.xbias.y bias_z_v xdut.xbias.z}
    }
    set handle [open [setting NETLIST]]
    set text [read $handle]
    close $handle
    foreach prefix {bias_ xbias_} {
        set found {}
        foreach inner {x y z} {
            if {[regexp "\\s$prefix$inner\\s" $text]} {
                lappend found bias_${inner}_v xdut.$prefix$inner
            }
        }
        if {[llength $found] == 6} {
            return $found
        }
    }
    fail "the extracted netlist [setting NETLIST] names neither bias_x, bias_y and bias_z nor xbias_x, xbias_y and xbias_z"
}

# the bias's inner nets as post/oppoint.py's --bias arguments
proc link::bias_args {} {
    set found {}
    foreach {column node} [bias_nodes] {
        lappend found --bias $column=$node
    }
    return $found
}

# the .save card of the vectors a state is read from (post/oppoint.py), with extra names
proc link::save_card {args} {
    set names {v(vdc) v(s1) v(s2) v(p1) v(p2)}
    lappend names {*}$args i(vsl1) i(vsl2) i(vs1) v(xdut.vbp)
    foreach {column node} [bias_nodes] {
        lappend names v($node)
    }
    lappend names i(vq)
    return ".save [join $names]"
}

# a stored state as the primary source, the .ic and .nodeset cards and the inductor current kicks;
# guess stands in for the bias line of a state made before it was stored
proc link::restored {state {guess {}}} {
    variable rs2
    if {$guess ne {} && ![dict exists $state vbp_v]} {
        dict set state vbp_v $guess
    }
    foreach name {amp_v phase_deg vdc_v vac1_v vac2_v vc1_v il1_a il2_a vbp_v} {
        if {![dict exists $state $name] || ![string is double -strict [dict get $state $name]]} {
            fail "the stored state has no number for $name"
        }
        set $name [dict get $state $name]
    }
    set primary "vp p0 0 sin(0 $amp_v \{fs\} 0 0 $phase_deg)"

    # in the operating point the inductors are shorts, so rs2 carries the held vac1 - vac2 and its
    # current adds to l2's; the l2 source makes up for it
    set kick2 [expr {($vac1_v - $vac2_v) / $rs2 - $il2_a}]
    # the sources fall to zero in 10 ps rather than 1 ps, because at ss_hot the real block stopped on a
    # too-small step inside a 1 ps fall; C1 loses at most a few mV more charge in the longer one
    # The bias line and the bias's inner nets are held by .ic where the state has them all. Left to the
    # operating point, with the stored line as a .nodeset, the bias started 30 mV to 50 mV under its
    # running value, and at ss_hot, 3.0 V and 500 ohm the ten-cycle means of VDC ran 12 mV to 17 mV
    # under those of the run the state was taken from, against 1.4 mV to 2.7 mV with the four nets
    # held. Held by .ic alone, without its inner nets, the line sat about 40 mV above the bias's own
    # DC value at that instant, and let go at t = 0 it fell to 0.1 V within a nanosecond and VDC jumped
    # about 100 mV at tt and 1.8 V. A state without any of the inner nets (made before they were
    # stored) is steered by the .nodeset alone; one with some of them, or with one that is not a
    # number, is refused
    set held {}
    set missing 0
    foreach {column node} [bias_nodes] {
        if {![dict exists $state $column] || [dict get $state $column] eq ""} {
            incr missing
        } elseif {![string is double -strict [dict get $state $column]]} {
            fail "the stored state's $column is not a number: [dict get $state $column]"
        } else {
            lappend held "v($node)=[dict get $state $column]"
        }
    }
    if {$missing == 0} {
        set bias ".ic v(xdut.vbp)=$vbp_v [join $held]"
    } elseif {$missing == 3} {
        set bias ".nodeset v(xdut.vbp)=$vbp_v"
    } else {
        fail "the stored state has only some of the bias's inner nets"
    }
    set cards [join [list \
        ".ic v(vdc)=$vdc_v v(s1)=$vac1_v v(s2)=$vac2_v v(p1)=$vc1_v" \
        $bias \
        "il1 0 p3 pwl(0 $il1_a 10p 0)" \
        "il2 s5 s3 pwl(0 $kick2 10p 0)"] \n]
    return [list $primary $cards]
}

proc link::ngspice {name deck} {
    set folder [setting DIR]
    set path [file join $folder $name.cir]
    set raw [file join $folder $name.raw]
    set log [file join $folder $name.log]
    # ngspice -b -r skips .meas, and -b with a control block runs twice, so it runs interactive
    set control ".control\nset num_threads=1\nrun\nwrite $raw\nquit\n.endc\n.end"
    set handle [open $path w]
    puts $handle [regsub {\n\.end\s*$} $deck "\n$control"]
    close $handle
    file delete -force $raw
    if {[catch {exec ngspice $path < /dev/null >& $log} message]} {
        fail "ngspice failed on $name.cir: [lindex [split $message \n] 0]; see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|failed!} $line]} {
            fail "ngspice on $name.cir: [string trim $line]; see $log"
        }
    }
    if {![file exists $raw] || [file size $raw] == 0} {
        fail "ngspice wrote no raw file for $name.cir; see $log"
    }
    return $text
}

# values of .meas lines, name -> number
proc link::measures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name] || ![string is double -strict [dict get $found $name]]} {
            fail "measure $name is missing or not a number in the ngspice log"
        }
    }
    return $found
}

# a power run: measures in the deck, the rest from the raw file by post/power.py
proc link::power {name primary cards rl vdd c2 cycles first last {limit 0.010}} {
    variable fs
    variable root
    variable maxstep
    set period [expr {1.0 / $fs}]
    set control [string map [list @CARDS@ $cards @RL@ $rl @FROM@ [expr {($first - 1) * $period}] @TO@ [expr {$last * $period}] \
        @STOP@ [expr {$cycles * $period}] @MAX@ $maxstep] {@CARDS@
.save v(vdc) v(vac1) v(vac2) i(vs1) i(vs2) i(vq) v(xdut.gn1) v(xdut.gn2) v(load_power) v(input_power) v(vac_size)
.tran 50p @STOP@ 0 @MAX@

* measured quantities as nodes, because the raw file holds only saved vectors
bload load_power 0 v = v(vdc) * v(vdc) / @RL@
binput input_power 0 v = (v(vac1) - v(vac2)) * i(vs1)
bsize vac_size 0 v = abs(v(vac1) - v(vac2))

.meas tran pout avg v(load_power) from=@FROM@ to=@TO@
.meas tran pin avg v(input_power) from=@FROM@ to=@TO@
.meas tran pce_pct param='100 * pout / pin'
.meas tran vdc_avg avg v(vdc) from=@FROM@ to=@TO@
.meas tran vac_peak max v(vac_size) from=@FROM@ to=@TO@
.meas tran vcr param='vdc_avg / vac_peak'
.meas tran vdc_pp pp v(vdc) from=@FROM@ to=@TO@
.meas tran ripple_mv param='1000 * vdc_pp'
.meas tran iq avg i(vq) from=@FROM@ to=@TO@
.meas tran iq_ua param='1e6 * iq'}]

    set log [ngspice $name [deck $primary $rl $c2 $control]]
    set measured [measures $log {pce_pct vcr ripple_mv iq_ua}]
    set post [python [file join $root post power.py] [file join [setting DIR] $name.raw] --rl $rl --vdd $vdd \
        --pce [dict get $measured pce_pct] --first $first --last $last --limit $limit]
    set lines {}
    foreach figure {pce_pct vcr ripple_mv iq_ua} {
        lappend lines "$figure = [dict get $measured $figure]"
    }
    return [join [concat $lines [list $post]] \n]
}

proc link::python {args} {
    variable root
    if {[catch {exec python3 {*}$args 2>@ stderr} output]} {
        puts stderr $output
        fail "the post step [file tail [lindex $args 0]] failed"
    }
    return $output
}
