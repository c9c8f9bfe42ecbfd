# Writes the cell adiode, which layout/rectifier.tcl draws, out of the
# rectifier's GDS on its own, for its own sign-off.
# Run from build/layout after the rectifier: magic -dnull -noconsole -rcfile sky130A.magicrc layout/adiode.tcl
# Magic 8.3.629 leaves URPM (79/20) off a cell's xhigh_po resistors the second
# time it writes the cell to GDS in one session (a cell written twice in a row
# gave one URPM shape, then none), which turned the reference resistor into a
# generic poly resistor in the rectifier. So the cell is written here, by a
# second session, and the rectifier's script writes it once, inside the block.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {
    gds read [file join $root build gds rectifier.gds]
    load adiode
    gds write [file join $root build gds adiode.gds]
} message]} {
    puts stderr "layout of adiode failed: $message"
    exit 2
}
quit -noprompt
