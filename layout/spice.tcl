# Reads a hierarchical SPICE schematic and flattens one subcircuit into its
# kit devices, so the layout places exactly the devices that LVS will compare.

namespace eval spice {}

proc spice::lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            set last [lindex $joined end]
            lset joined end "$last [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# {name {ports {...} body {lines}}}
proc spice::subcircuits {path} {
    set found {}
    set current {}
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set found $current ports [lrange $words 2 end]
            dict set found $current body {}
        } elseif {$first eq ".ends"} {
            set current {}
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            dict with found $current {
                lappend body $words
            }
        } elseif {$current ne ""} {
            error "spice: unexpected line in $current: $line"
        }
    }
    return $found
}

proc spice::ports {path top} {
    set subcircuits [subcircuits $path]
    if {![dict exists $subcircuits $top]} {
        error "spice: no subcircuit $top in $path"
    }
    return [dict get $subcircuits $top ports]
}

# Each device as a dict: path, model, nodes, values (W, L, m ...), owner
# (the subcircuit whose body holds it).
proc spice::flatten {path top} {
    set subcircuits [subcircuits $path]
    if {![dict exists $subcircuits $top]} {
        error "spice: no subcircuit $top in $path"
    }
    set ports [dict get $subcircuits $top ports]
    set map {}
    foreach port $ports {
        dict set map $port $port
    }
    return [expand $subcircuits $top $map ""]
}

proc spice::expand {subcircuits name map prefix} {
    set devices {}
    foreach words [dict get $subcircuits $name body] {
        set instance [lindex $words 0]
        set nodes {}
        set values {}
        set model {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set mapped {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend mapped [dict get $map $node]
            } elseif {$node in {0 gnd}} {
                lappend mapped $node
            } else {
                lappend mapped "$prefix$node"
            }
        }
        if {[dict exists $subcircuits $model]} {
            set inner {}
            foreach port [dict get $subcircuits $model ports] node $mapped {
                if {$node eq ""} {
                    error "spice: $prefix$instance has too few nodes for $model"
                }
                dict set inner $port $node
            }
            lappend devices {*}[expand $subcircuits $model $inner "$prefix$instance/"]
        } else {
            lappend devices [dict create path "$prefix$instance" model $model \
                    nodes $mapped values $values owner $name]
        }
    }
    return $devices
}
