# Readers shared by the checks

namespace eval ::dsz::common {}

proc ::dsz::common::say {text} {
    puts $text
    flush stdout
}

proc ::dsz::common::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Kit transistor instances of one subcircuit, each a dict of instance name,
# model, nodes and parameters with lower-case keys. Capacitors and resistors
# are passed over; any other element in the subcircuit stops the read.
proc ::dsz::common::read_instances {path block} {
    set text [string map {"\n+" " "} [slurp $path]]
    set instances {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [regsub -all {\s*=\s*} [string trim $line] =]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # subcircuit bounds
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $block]
            set found [expr {$found || $inside}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] in {c r}} {
            continue
        }
        if {[string index $first 0] ne "x"} {
            error "$path: cannot parse '$line' in $block"
        }

        # split nodes from parameters, kit transistors only
        set parameters [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        if {![regexp {^sky130_fd_pr__[np]fet_} $model]} {
            continue
        }
        lappend instances [dict create instance [lindex $words 0] model $model \
            nodes [lrange $nodes 0 end-1] parameters $parameters]
    }
    if {!$found} {
        error "$path: no subcircuit $block"
    }
    return $instances
}
