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

# True when ngspice's output or notes show the hsa compatibility mode
proc ::dsz::common::hsa_noted {folder} {
    foreach name {ngspice.log ngspice.err} {
        if {![catch {slurp [file join $folder $name]} text]
            && [regexp {Compatibility modes selected: hs a} $text]} {
            return 1
        }
    }
    return 0
}

# Options of a check's command line: BLOCK then key value pairs of known
# keys, or an empty list where the line does not parse
proc ::dsz::common::arguments {arguments defaults} {
    set block [lindex $arguments 0]
    if {$block eq "" || [string index $block 0] eq "-" || [llength $arguments] % 2 != 1} {
        return {}
    }
    set options $defaults
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $defaults $key]} {
            return {}
        }
        dict set options $key $value
    }
    return [list $block $options]
}

# Path of the kit's combined model library, after checking for ngspice
proc ::dsz::common::kit_library {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "$library: no such file"
    }
    return $library
}

# Run ngspice in a folder as sign-off does for sky130, because only the kit's
# hsa behaviour gives the models their substrate current
proc ::dsz::common::write_spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
}
