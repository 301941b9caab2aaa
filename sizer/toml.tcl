# Limits file reader

namespace eval ::dsz::toml {}

# Parse the subset of TOML that the limits files use: comments, key = value
# pairs, [table] and [[array]] headers, strings, numbers, booleans and flat
# arrays of those. Anything else stops with the file and line.
proc ::dsz::toml::read {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set top [dict create]
    set arrays [dict create]
    set current ""
    set kind top
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }

        # array-of-tables header
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
            finish_table arrays top $kind $current
            set kind array
            set arrayname $name
            set current [dict create _name $name _line $number]
            continue
        }

        # table header
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
            finish_table arrays top $kind $current
            set kind table
            set current [dict create _name $name _line $number]
            continue
        }

        # key and value
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key raw]} {
            error "$path:$number: cannot parse '$line'"
        }
        if {[catch {parse_value $raw} value]} {
            error "$path:$number: $value"
        }
        if {$kind eq "top"} {
            if {[dict exists $top $key]} {
                error "$path:$number: key '$key' given twice"
            }
            dict set top $key $value
        } else {
            if {[dict exists $current $key]} {
                error "$path:$number: key '$key' given twice"
            }
            dict set current $key $value
        }
    }
    finish_table arrays top $kind $current
    dict set top _arrays $arrays
    return $top
}

# File a finished table under its name
proc ::dsz::toml::finish_table {arraysVar topVar kind current} {
    upvar 1 $arraysVar arrays $topVar top
    if {$kind eq "array"} {
        dict lappend arrays [dict get $current _name] $current
    } elseif {$kind eq "table"} {
        dict set top [dict get $current _name] $current
    }
}

# Drop a comment that is not inside a string
proc ::dsz::toml::strip_comment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

# Convert one value
proc ::dsz::toml::parse_value {raw} {
    set raw [string trim $raw]
    if {[regexp {^"([^"\\]*)"$} $raw -> text]} {
        return $text
    }
    if {$raw eq "true" || $raw eq "false"} {
        return [expr {$raw eq "true"}]
    }
    if {[regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $raw]} {
        return [expr {$raw + 0}]
    }
    if {[regexp {^\[(.*)\]$} $raw -> body]} {
        set items {}
        foreach part [split $body ","] {
            if {[string trim $part] eq ""} {
                continue
            }
            lappend items [parse_value $part]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $raw -> body]} {
        set items [dict create]
        foreach part [split $body ","] {
            if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.+)$} $part -> key value]} {
                error "cannot parse inline table '$raw'"
            }
            dict set items $key [parse_value $value]
        }
        return $items
    }
    error "cannot parse value '$raw'"
}

# Return the list of tables of one array, such as spec or corner
proc ::dsz::toml::array {document name} {
    set arrays [dict get $document _arrays]
    if {![dict exists $arrays $name]} {
        return {}
    }
    return [dict get $arrays $name]
}
