# Draws the timing logic of one active diode from its schematic.
# Run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc layout/logic.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kawlay]
package require kawlay
source [file join $root layout spice.tcl]
source [file join $root layout wire.tcl]
source [file join $root layout place.tcl]

set top logic
set schematic [file join $root cells rectifier.spice]
set gds [file join $root build gds $top.gds]

# rows of the stack, from the bottom: the ramp with both detectors and their
# squaring stages, which keeps every slow node off the columns, then S_block
# and the delayed gate, S_hold, and S_on_sample
set rows {
    {XMP2 XMP3 XMN2 XC1 XMP4 XMP24 XMP5 XMN3 XMP6 XMP7 XMP8 XMN4 XMN5 XMN6 XMP13 XMP25 XMP14 XMN11 XMP15 XMN12}
    {XMP9 XMP10 XMN7 XMN8 XMN21 XMP1 XMN1 XMP11 XMN9 XMP12 XMN10}
    {XMP16 XMN13 XMP17 XMP18 XMP19 XMN14 XMN15 XMN16}
    {XMP20 XMP21 XMP22 XMN17 XMN18 XMN19 XMP23 XMN20}
}

proc draw {top schematic rows} {
    set devices [spice::flatten $schematic $top]
    set ports [spice::ports $schematic $top]
    magic::load $top
    magic::select top cell
    magic::erase
    magic::erase labels
    wire::reset

    # nmos below each channel, pmos and the ramp capacitor above it
    set sets {}
    set used {}
    foreach row $rows {
        set lower {}
        set upper {}
        foreach name $row {
            set found [lsearch -all -inline -exact [lmap device $devices {dict get $device path}] $name]
            if {[llength $found] != 1} {
                error "logic: no device $name in the schematic"
            }
            set device [lindex $devices [lsearch -exact [lmap device $devices {dict get $device path}] $name]]
            lappend used $name
            if {[place::kind [dict get $device model]] eq "nfet_g5v0d10v5"} {
                lappend lower $device
            } else {
                lappend upper $device
            }
        }
        lappend sets [list $lower $upper]
    }
    foreach device $devices {
        if {[dict get $device path] ni $used} {
            error "logic: [dict get $device path] is in no row"
        }
    }

    set stack [place::stack $sets 0 0 105 $ports [dict create order {gnd} wide {} gap 3.0]]
    lassign [dict get $stack bbox] - - - height

    # ports at the top of their columns
    set number 0
    foreach port $ports {
        set x [dict get $stack columns $port]
        wire::rect metal3 [expr {$x - 0.4}] [expr {$height - 0.8}] [expr {$x + 0.4}] $height
        magic::label $port c metal3
        magic::port make [incr number]
    }
}

place::build $top $gds {draw $top $schematic $rows}
