# Scaled copy of gm/ID tables

proc usage {} {
    puts stderr "usage: tclsh tests/scale_tables.tcl FROM TO FACTOR CORNER/TABLE..."
    exit 2
}

# Copy one table with its id_w column multiplied by a factor
proc scale_table {source target factor} {
    set input [open $source rb]
    set header {}
    set axes [dict create]
    set columns {}
    set body ""
    while {1} {
        if {[gets $input line] < 0 || [llength $header] > 64} {
            error "$source: header has no end line"
        }
        lappend header $line
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            axis { dict set axes [lindex $words 1] [lindex $words 3] }
            columns { set columns [lrange $words 2 end] }
            layout {
                if {[lrange $words 1 end] ne {l wf vsb vds column vgs}} {
                    error "$source: layout '[lrange $words 1 end]' is not 'l wf vsb vds column vgs'"
                }
            }
            body { set body [lindex $words 2] }
            end { break }
        }
    }
    foreach name {vgs vds vsb l wf} {
        if {![dict exists $axes $name]} {
            error "$source: no axis $name"
        }
    }
    set column [lsearch -exact $columns id_w]
    if {$column < 0 || $body eq ""} {
        error "$source: no id_w column or no body line"
    }

    # one block of every column over VGS for each L, WF, VSB and VDS
    set rows [dict get $axes vgs]
    set blocks [expr {[dict get $axes l] * [dict get $axes wf] * [dict get $axes vsb] * [dict get $axes vds]}]
    set size [expr {4 * [llength $columns] * $rows}]
    if {$size * $blocks != $body} {
        error "$source: body line gives $body bytes, the axes need [expr {$size * $blocks}]"
    }
    set before [expr {4 * $column * $rows}]
    set output [open $target wb]
    puts -nonewline $output "[join $header \n]\n"
    for {set block 0} {$block < $blocks} {incr block} {
        set bytes [read $input $size]
        if {[string length $bytes] != $size} {
            error "$source: truncated in block $block"
        }
        binary scan [string range $bytes $before [expr {$before + 4 * $rows - 1}]] r* values
        set scaled [lmap value $values {expr {$value * $factor}}]
        puts -nonewline $output [string range $bytes 0 [expr {$before - 1}]]
        puts -nonewline $output [binary format r* $scaled]
        puts -nonewline $output [string range $bytes [expr {$before + 4 * $rows}] end]
    }
    set extra [string length [read $input]]
    close $input
    close $output
    if {$extra} {
        file delete $target
        error "$source: $extra bytes after the body"
    }
}

# read the command line
lassign $argv from to factor
set names [lrange $argv 3 end]
if {[llength $names] == 0 || ![string is double -strict $factor]} {
    usage
}

if {[catch {
    foreach name $names {
        set target [file join $to $name]
        file mkdir [file dirname $target]
        scale_table [file join $from $name] $target $factor
        puts "scale_tables: $target written with ID/W times $factor"
        flush stdout
    }
} message]} {
    puts stderr "scale_tables: $message"
    exit 1
}
