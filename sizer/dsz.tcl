# Sizer library loader

namespace eval ::dsz {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {toml table mismatch wiring topology engine trim output layout} {
    source [file join $::dsz::home $part.tcl]
}

# Print a progress line on standard output
proc ::dsz::say {text} {
    puts $text
    flush stdout
}

# Whole text of a file, or an error that names it with a hint
proc ::dsz::read_text {path {hint ""}} {
    if {![file readable $path]} {
        error "$path: no such file$hint"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Move every file of a finished temporary folder into place at once
proc ::dsz::commit {temporary final} {
    file mkdir $final
    foreach path [glob -nocomplain -directory $temporary *] {
        file rename -force $path [file join $final [file tail $path]]
    }
    file delete -force $temporary
}
