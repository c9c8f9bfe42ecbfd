# Extracts the rectifier flat with wire resistance on the named nets, every
# via cut and contact a resistor, and writes a SPICE netlist whose net pieces
# are named NET__n and NET__t (device terminals).
# Run from its output folder, with the GDS, the extraction style and the nets
# in the environment (Magic takes further arguments as cells to load):
#   GDS=... STYLE='ngspice(hrhc)' NETS='vac1 gnd' magic -dnull -noconsole -rcfile sky130A.magicrc layout/resistance.tcl
# CAPS=1 in the environment writes the capacitance of every net as well, for the sign-off netlist;
# OUT names the netlist written (default rectifier_rc.spice); TOP names the cell
# (default rectifier; the ceiling study's variant is rectifier_ea).

foreach name {GDS STYLE NETS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "resistance.tcl: $name is not set"
        exit 2
    }
}
set gds $::env(GDS)
set style $::env(STYLE)
set nets $::env(NETS)
set caps [expr {[info exists ::env(CAPS)] && $::env(CAPS) eq "1"}]
set out [expr {[info exists ::env(OUT)] && $::env(OUT) ne "" ? $::env(OUT) : "rectifier_rc.spice"}]
set top [expr {[info exists ::env(TOP)] && $::env(TOP) ne "" ? $::env(TOP) : "rectifier"}]

if {[catch {
    gds read $gds
    load $top
    select top cell
    flatten ${top}_flat
    load ${top}_flat
    select top cell
    extract style $style
    extract all
    ext2sim labels on
    ext2sim

    # a finite tolerance drops every net whose wiring is below its strongest
    # device, which is the whole of a good power path
    foreach net $nets {
        extresist include $net
    }
    extresist threshold 0
    extresist simplify off
    extresist all
    ext2spice lvs
    ext2spice extresist on
    ext2spice cthresh [expr {$caps ? 0 : "infinite"}]
    ext2spice -o ${top}_flat.spice

    set handle [open ${top}_flat.spice]
    set text [read $handle]
    close $handle
    foreach net $nets {
        set text [regsub -all "(^|\[ \\t\])[string map {. \\.} $net]\\.(\[nt\]\[0-9\]+)" $text "\\1${net}__\\2"]
    }
    set text [regsub -line "^\\.subckt ${top}_flat " $text ".subckt $top "]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
} message]} {
    puts stderr "resistance extraction failed: $message"
    exit 2
}
quit -noprompt
