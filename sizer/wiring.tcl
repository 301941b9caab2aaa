# Wiring capacitance of a block's nets

namespace eval ::dsz::wiring {
    variable file_name wiring.txt
}

proc ::dsz::wiring::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Nets of a block: its ports and every device terminal
proc ::dsz::wiring::nets {block} {
    set nets [dict get $block ports]
    dict for {name device} [dict get $block devices] {
        foreach terminal {d g s b} {
            lappend nets [dict get $device $terminal]
        }
    }
    return [lsort -dictionary -unique $nets]
}

# Names by their lower case, because the extraction writes its own case
proc ::dsz::wiring::lowered {names what path} {
    set map [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {[dict exists $map $key] && [dict get $map $key] ne $name} {
            error "$path: ${what}s [dict get $map $key] and $name differ in case alone"
        }
        dict set map $key $name
    }
    return $map
}

# Net of an extracted node from the part of its name before the first
# double underscore, or the node between two units of a stack (mn0_n1)
proc ::dsz::wiring::classify {node nets devices} {
    set cut [string first __ $node]
    set stem [string tolower [expr {$cut < 0 ? $node : [string range $node 0 $cut-1]}]]
    if {[dict exists $nets $stem]} {
        return [list net [dict get $nets $stem]]
    }
    if {[regexp {^(.+)_n[1-9][0-9]*$} $stem -> device] && [dict exists $devices $device]} {
        return [list stack $stem]
    }
    return {}
}

# A capacitance or resistance of an extracted element, a finite number
proc ::dsz::wiring::value {text where} {
    if {![string is double -strict $text] || !($text >= 0 && $text < Inf)} {
        error "$where: value '$text' is not a number of zero or more"
    }
    return [expr {double($text)}]
}

# Sum the wiring capacitors of a block's extracted subcircuit between its
# nets. Every line must parse and every node must map to a net of the block
# or to a node inside one of its stacks. Capacitors on stack nodes and
# within one net are counted apart.
proc ::dsz::wiring::extract {path block} {
    set name [dict get $block name]
    set text [slurp $path]
    set nets [lowered [nets $block] net [dict get $block file]]
    set devices [lowered [dict get $block order] device [dict get $block file]]

    # join continuation lines, keeping the number of the first
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set part before
    set present [dict create]
    set stacks [dict create]
    set pairs [dict create]
    set capacitors 0
    set within 0
    set withinFarads 0.0
    set stackFarads 0.0
    foreach entry $lines {
        lassign $entry number line
        set line [regsub -all {\s*=\s*} [string trim $line] =]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set where $path:$number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # subcircuit bounds
        if {$first eq ".subckt"} {
            if {$part ne "before"} {
                error "$where: a second subcircuit"
            }
            if {![string equal -nocase [lindex $words 1] $name]} {
                error "$where: subcircuit '[lindex $words 1]' is not $name"
            }
            set part inside
            set nodes [lrange $words 2 end]
            set farads ""
        } elseif {$first eq ".ends"} {
            if {$part ne "inside"} {
                error "$where: .ends outside the subcircuit"
            }
            set part after
            continue
        } elseif {$part ne "inside"} {
            error "$where: cannot parse '$line' outside the subcircuit"
        } elseif {[string index $first 0] eq "x"} {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend nodes $word
            }
            if {[llength $nodes] < 2} {
                error "$where: cannot parse '$line'"
            }
            set nodes [lrange $nodes 0 end-1]
            set farads ""
        } elseif {[regexp {^[cr]w[0-9]+$} $first]} {
            if {[llength $words] != 4} {
                error "$where: '$line' is not NAME NODE NODE VALUE"
            }
            set nodes [lrange $words 1 2]
            set amount [value [lindex $words 3] $where]
            set farads [expr {[string index $first 0] eq "c" ? $amount : ""}]
        } else {
            error "$where: cannot parse '$line'"
        }

        # map every node
        set mapped {}
        foreach node $nodes {
            set found [classify $node $nets $devices]
            if {![llength $found]} {
                error "$where: node '$node' maps to no net of $name and is no stack node"
            }
            lassign $found kind label
            if {$kind eq "net"} {
                dict set present $label 1
            } else {
                dict set stacks $label 1
            }
            lappend mapped $found
        }
        if {$farads eq ""} {
            continue
        }

        # sort the capacitor
        incr capacitors
        lassign $mapped one two
        if {[lindex $one 0] eq "stack" || [lindex $two 0] eq "stack"} {
            set stackFarads [expr {$stackFarads + $farads}]
        } elseif {[lindex $one 1] eq [lindex $two 1]} {
            incr within
            set withinFarads [expr {$withinFarads + $farads}]
        } else {
            set key [lsort [list [lindex $one 1] [lindex $two 1]]]
            if {![dict exists $pairs $key]} {
                dict set pairs $key 0.0
            }
            dict set pairs $key [expr {[dict get $pairs $key] + $farads}]
        }
    }
    if {$part eq "before"} {
        error "$path: no subcircuit $name"
    }
    if {$part eq "inside"} {
        error "$path: subcircuit $name has no .ends"
    }

    # ground and total of every net that the netlist holds
    set rails [list [dict get $block supply] [dict get $block ground]]
    set ground [dict create]
    set total [dict create]
    foreach net [dict keys $present] {
        dict set ground $net 0.0
        dict set total $net 0.0
    }
    dict for {key farads} $pairs {
        lassign $key one two
        foreach net [list $one $two] other [list $two $one] {
            dict set total $net [expr {[dict get $total $net] + $farads}]
            if {$other in $rails} {
                dict set ground $net [expr {[dict get $ground $net] + $farads}]
            }
        }
    }
    return [dict create nets [lsort -dictionary [dict keys $present]] ground $ground \
        total $total couples $pairs stacks [lsort -dictionary [dict keys $stacks]] \
        stack_farads $stackFarads within $within within_farads $withinFarads \
        capacitors $capacitors]
}

# Refuse an extraction that lacks a net of the block
proc ::dsz::wiring::require_nets {sums block path} {
    set missing {}
    foreach net [nets $block] {
        if {$net ni [dict get $sums nets]} {
            lappend missing $net
        }
    }
    if {[llength $missing]} {
        error "$path: no node of [dict get $block name]'s [expr {[llength $missing] > 1 ? "nets" : "net"}] [join $missing {, }]"
    }
}

# Write wiring.txt: the header lines as comments, then one line a net and
# one line a pair of coupled nets. The file is moved into place whole.
proc ::dsz::wiring::write {path block sums header} {
    set lines {}
    foreach line $header {
        lappend lines "# $line"
    }
    foreach net [nets $block] {
        lappend lines [format "net %s ground %.6g total %.6g" $net \
            [dict get $sums ground $net] [dict get $sums total $net]]
    }
    foreach key [lsort -dictionary [dict keys [dict get $sums couples]]] {
        lappend lines [format "couple %s %s %.6g" {*}$key [dict get $sums couples $key]]
    }
    file mkdir [file dirname $path]
    set temporary $path.new
    set channel [open $temporary w]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
    file rename -force $temporary $path
}

# Read the net and couple lines of a wiring file, each with its line
proc ::dsz::wiring::parse {path} {
    set nets [dict create]
    set couples [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where $path:$number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            net {
                if {[llength $words] < 6} {
                    error "$where: '$line' lacks a value (net NAME ground FARADS total FARADS)"
                }
                lassign [lrange $words 1 end] net groundKey ground totalKey total
                if {[llength $words] != 6 || $groundKey ne "ground" || $totalKey ne "total"} {
                    error "$where: cannot read '$line' (net NAME ground FARADS total FARADS)"
                }
                foreach key {ground total} {
                    set text [set $key]
                    if {![string is double -strict $text]} {
                        error "$where: net $net: $key '$text' is not a number"
                    }
                    if {!($text >= 0 && $text < Inf)} {
                        error "$where: net $net: $key $text is not a capacitance of zero or more"
                    }
                }
                if {$total < $ground} {
                    error "$where: net $net: total $total is less than its ground $ground"
                }
                if {[dict exists $nets $net]} {
                    error "$where: net $net given twice, first at line [dict get $nets $net line]"
                }
                dict set nets $net [dict create ground [expr {double($ground)}] \
                    total [expr {double($total)}] line $number]
            }
            couple {
                lassign [lrange $words 1 end] one two farads
                if {[llength $words] != 4} {
                    error "$where: cannot read '$line' (couple NET NET FARADS)"
                }
                if {$one eq $two} {
                    error "$where: couple $one $two joins a net to itself"
                }
                if {![string is double -strict $farads] || !($farads >= 0 && $farads < Inf)} {
                    error "$where: couple $one $two: '$farads' is not a capacitance of zero or more"
                }
                set key [lsort [list $one $two]]
                if {[dict exists $couples $key]} {
                    error "$where: couple $one $two given twice, first at line [dict get $couples $key line]"
                }
                dict set couples $key [dict create nets [list $one $two] \
                    farads [expr {double($farads)}] line $number]
            }
            default {
                error "$where: cannot read '$line'"
            }
        }
    }
    if {![dict size $nets]} {
        error "$path: no net lines"
    }
    return [dict create nets $nets couples $couples]
}

# A wiring file that holds exactly the nets of its block
proc ::dsz::wiring::read {path block} {
    set parsed [parse $path]
    set name [dict get $block name]
    set known [nets $block]
    dict for {net entry} [dict get $parsed nets] {
        if {$net ni $known} {
            error "$path:[dict get $entry line]: net '$net' is not a net of $name"
        }
    }
    dict for {key entry} [dict get $parsed couples] {
        foreach net [dict get $entry nets] {
            if {$net ni $known} {
                error "$path:[dict get $entry line]: couple [join [dict get $entry nets]]: net '$net' is not a net of $name"
            }
        }
    }
    set missing {}
    foreach net $known {
        if {![dict exists $parsed nets $net]} {
            lappend missing $net
        }
    }
    if {[llength $missing]} {
        error "$path: no line for [expr {[llength $missing] > 1 ? "nets" : "net"}] [join $missing {, }] of $name"
    }
    return $parsed
}

# Every wire(NET) that a formula of the block reads, with its file and line
proc ::dsz::wiring::readers {block} {
    set formulas {}
    foreach {kind key} {node nodes figure figures flow flows} {
        dict for {name formula} [dict get $block $key] {
            lappend formulas [dict get $block places $kind:$name] $formula
        }
    }
    dict for {name require} [dict get $block requires] {
        set place [dict get $block places require:$name]
        lappend formulas $place [dict get $require left] $place [dict get $require right]
    }
    foreach ahead [dict get $block aheads] {
        lappend formulas [dict get $ahead where] [dict get $ahead formula]
    }
    dict for {name device} [dict get $block devices] {
        if {[dict exists $device vgs_target]} {
            lappend formulas [dict get $device where] [dict get $device vgs_target]
        }
    }
    set found {}
    foreach {place formula} $formulas {
        foreach call [regexp -all -inline {\mwire\s*\([^)]*\)?} $formula] {
            if {![regexp {^wire\(\s*([A-Za-z_]\w*)\s*\)$} $call -> net]} {
                error "$place: '$call' does not name one net"
            }
            lappend found [list $place $net]
        }
    }
    return $found
}

# Wiring capacitance of every net of a loaded topology, for wire(NET): the
# flat value of its wiring statement, or the totals of wiring.txt in the
# topology's folder. A block that no formula asks may have no file.
proc ::dsz::wiring::attach {block} {
    variable file_name
    set name [dict get $block name]
    set known [nets $block]
    set readers [readers $block]
    foreach reader $readers {
        lassign $reader place net
        if {$net ni $known} {
            error "$place: wire($net): '$net' is not a net of $name"
        }
    }

    set path [file join [file dirname [dict get $block file]] $file_name]
    set wiring [dict get $block wiring]
    set totals [dict create]
    if {[dict exists $wiring source] && [dict get $wiring source] eq "flat"} {
        if {[file exists $path]} {
            error "[dict get $wiring where]: wiring flat, but $path exists and would go unread (delete the statement or the file)"
        }
        foreach net $known {
            dict set totals $net [dict get $wiring farads]
        }
    } elseif {[file exists $path]} {
        dict for {net entry} [dict get [read $path $block] nets] {
            dict set totals $net [dict get $entry total]
        }
        set wiring [dict create source file path $path]
    } elseif {[llength $readers]} {
        lassign [lindex $readers 0] place net
        error "$path: no such file, and wire($net) at $place reads it (write it with make wiring after a signoff run, or give the topology a 'wiring flat FARADS' statement)"
    } else {
        set wiring [dict create source none]
    }
    dict set wiring totals $totals
    dict set block wiring $wiring
    return $block
}
