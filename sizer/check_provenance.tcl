# Provenance check of sized widths

namespace eval ::dsz::provenance {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    variable width_tolerance 0.005
    variable weight_tolerance 0.005

    # keys of a size record, and the target key of each way of sizing
    variable size_keys {device type L stack wf nf W id via unit ratio exact corner vds vsb lo hi weight idw table}
    variable number_keys {L stack wf nf W id ratio exact vds vsb lo hi weight idw}
    variable targets {gmid gmid vgs vgs ron ron}

    variable handles [dict create]
}

# Only the table reader is shared with the sizer. Every interpolation is
# done here, so that a fault in the sizer's lookup cannot hide itself.
source [file join $::dsz::provenance::here table.tcl]
source [file join $::dsz::provenance::here check_common.tcl]

interp alias {} ::dsz::provenance::say {} ::dsz::common::say
interp alias {} ::dsz::provenance::slurp {} ::dsz::common::slurp

# Value at a weight along the straight line from the low row to the high row
proc ::dsz::provenance::between {low high weight} {
    return [expr {$low + $weight * ($high - $low)}]
}

# Weight that puts a value between a low and a high row, which may rise or fall
proc ::dsz::provenance::placement {low high value} {
    if {$high == $low} {
        error "rows $low and $high are equal, so $value cannot be placed between them"
    }
    return [expr {($value - $low) / double($high - $low)}]
}

# Position of a value on a grid, or an error
proc ::dsz::provenance::row_index {axis value what} {
    set position 0
    foreach grid $axis {
        if {abs($grid - $value) <= 1e-9 * max(1.0, abs($grid))} {
            return $position
        }
        incr position
    }
    error "$what $value is not a row of the table"
}

# One size record as a dictionary, with its numbers checked
proc ::dsz::provenance::parse_size {text} {
    variable size_keys
    variable number_keys
    variable targets
    set words [regexp -all -inline {\S+} $text]
    set pairs [lrange $words 1 end]
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "size record is not a list of key value pairs"
    }
    set record [dict create]
    foreach {key value} $pairs {
        if {[dict exists $record $key]} {
            error "key '$key' given twice"
        }
        dict set record $key $value
    }
    foreach key $size_keys {
        if {![dict exists $record $key]} {
            error "size record has no '$key'"
        }
    }
    set via [dict get $record via]
    if {![dict exists $targets $via]} {
        error "unknown via '$via'"
    }
    set target [dict get $targets $via]
    if {![dict exists $record $target]} {
        error "size record via $via has no '$target'"
    }
    foreach key [concat $number_keys [list $target]] {
        if {![string is double -strict [dict get $record $key]]} {
            error "'$key' is not a number: '[dict get $record $key]'"
        }
    }
    foreach key {stack nf} {
        if {![string is integer -strict [dict get $record $key]] || [dict get $record $key] < 1} {
            error "'$key' is not a positive whole number: '[dict get $record $key]'"
        }
    }
    if {[dict get $record type] ni {nfet pfet}} {
        error "type '[dict get $record type]' is neither nfet nor pfet"
    }
    dict set record target [dict get $record $target]
    return $record
}

# Every size record of predicted.txt, keyed by device, in file order
proc ::dsz::provenance::read_predicted {path} {
    set records [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set text [string trim $line]
        if {[lindex [regexp -inline {^\S+} $text] 0] ne "size"} {
            continue
        }
        if {[catch {parse_size $text} record]} {
            error "$path:$number: $record"
        }
        set device [dict get $record device]
        if {[dict exists $records $device]} {
            error "$path:$number: device $device has a second size record"
        }
        dict set record line $number
        dict set records $device $record
    }
    if {[dict size $records] == 0} {
        error "$path: no size records"
    }
    return $records
}

# MOS instances of one subcircuit with their L, W, nf and m
proc ::dsz::provenance::read_netlist {path block} {
    set instances [dict create]
    foreach instance [::dsz::common::read_instances $path $block] {
        set name [dict get $instance instance]
        set parameters [dict get $instance parameters]
        set values [dict create nf 1 m 1]
        foreach key {l w nf m} {
            if {[dict exists $parameters $key]} {
                dict set values $key [dict get $parameters $key]
            }
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "$path: $name has no number for [string toupper $key]"
            }
        }
        if {[dict exists $instances $name]} {
            error "$path: instance $name appears twice"
        }
        dict set instances $name $values
    }
    if {[dict size $instances] == 0} {
        error "$path: no MOS instances in $block"
    }
    return $instances
}

# Table file of a record, moved under another folder when one is given
proc ::dsz::provenance::table_file {record tables} {
    variable root
    set recorded [dict get $record table]
    if {$tables ne ""} {
        set parts [file split $recorded]
        if {[llength $parts] < 2} {
            error "table '$recorded' names no corner folder"
        }
        return [file join $tables [lindex $parts end-1] [lindex $parts end]]
    }
    if {[file pathtype $recorded] eq "relative"} {
        return [file join $root $recorded]
    }
    return $recorded
}

proc ::dsz::provenance::open_table {path} {
    variable handles
    if {![dict exists $handles $path]} {
        dict set handles $path [::dsz::table::open $path]
    }
    return [dict get $handles $path]
}

proc ::dsz::provenance::close_tables {} {
    variable handles
    dict for {path handle} $handles {
        ::dsz::table::close $handle
    }
    set handles [dict create]
}

# Weight, ID/W and exact width of one record, from its own table rows
proc ::dsz::provenance::derive {record tables} {
    set path [table_file $record $tables]
    set handle [open_table $path]
    set stack [dict get $record stack]
    set type [dict get $record type]

    # the table must be the one the record describes
    set kind [expr {$stack > 1 ? "stack" : "finger"}]
    if {[::dsz::table::info $handle kind] ne $kind} {
        error "stack $stack needs a $kind table, $path is a [::dsz::table::info $handle kind] table"
    }
    if {[::dsz::table::info $handle device] ne "${type}_g5v0d10v5"} {
        error "$path holds [::dsz::table::info $handle device], not the $type"
    }
    if {[::dsz::table::info $handle corner] ne [dict get $record corner]} {
        error "$path is of corner [::dsz::table::info $handle corner], the record says [dict get $record corner]"
    }
    if {$stack > 1} {
        set length $stack
        if {abs([::dsz::table::info $handle unit_l] - [dict get $record L]) > 1e-9} {
            error "$path has units of L [::dsz::table::info $handle unit_l], the record says L [dict get $record L]"
        }
    } else {
        set length [dict get $record L]
    }

    # the two recorded rows of one curve
    set axis [::dsz::table::info $handle vgs]
    set low [row_index $axis [dict get $record lo] "VGS lo"]
    set high [row_index $axis [dict get $record hi] "VGS hi"]
    if {$high != $low && $high != $low + 1} {
        error "VGS rows [dict get $record lo] and [dict get $record hi] are not neighbours"
    }
    set arguments [list $handle $length [dict get $record wf] [dict get $record vsb] [dict get $record vds]]
    set current [::dsz::table::curve {*}$arguments id_w]

    # weight from the target
    set target [dict get $record target]
    switch -- [dict get $record via] {
        gmid {
            set gm [::dsz::table::curve {*}$arguments gm_id]
            set weight [expr {$high == $low ? 0.0
                : [placement [lindex $gm $low] [lindex $gm $high] $target]}]
        }
        vgs {
            set weight [expr {$high == $low ? 0.0 : [placement [lindex $axis $low] [lindex $axis $high] $target]}]
        }
        ron {
            set weight [dict get $record weight]
        }
    }
    if {$weight < -1e-6 || $weight > 1.0 + 1e-6} {
        error "VGS rows [dict get $record lo] and [dict get $record hi] do not bracket [dict get $record via] $target (weight [format %.4g $weight])"
    }

    # ID/W at that weight, then the width
    set idw [between [lindex $current $low] [lindex $current $high] $weight]
    if {$idw <= 0.0} {
        error "ID/W $idw between the rows is not positive"
    }
    if {[dict get $record via] eq "ron"} {
        set exact [expr {[dict get $record vds] / ([dict get $record ron] * $idw)}]
    } else {
        set exact [expr {[dict get $record id] / $idw}]
    }
    return [dict create weight $weight idw $idw exact $exact]
}

# Finger count from an exact width, as the sizer rounds it: up for a
# switch, to an even count for a common-centroid group, else to the nearest
proc ::dsz::provenance::fingers {via exact wf {even 0}} {
    if {$via eq "ron"} {
        return [expr {max(1, int(ceil($exact / $wf - 1e-9)))}]
    }
    if {$even} {
        return [expr {max(2, 2 * round($exact / $wf / 2.0))}]
    }
    return [expr {max(1, round($exact / $wf))}]
}

# Netlist instances that a record stands for
proc ::dsz::provenance::instance_names {record} {
    set name [dict get $record device]
    set count [dict get $record stack]
    if {$count == 1} {
        return [list X$name]
    }
    set names {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend names X${name}_$unit
    }
    return $names
}

proc ::dsz::provenance::same {first second} {
    return [expr {abs($first - $second) <= 1e-6 * max(1.0, abs($first))}]
}

# Compare every record with the rows and the netlist: one row per record,
# and the errors that belong to no record
proc ::dsz::provenance::compare {records instances tables} {
    variable width_tolerance
    variable weight_tolerance
    set rows {}
    set errors {}

    # re-derive every record on its own
    set derived [dict create]
    dict for {device record} $records {
        if {[catch {derive $record $tables} result]} {
            dict set derived $device [dict create error $result]
        } else {
            dict set derived $device $result
        }
    }

    set expected {}
    dict for {device record} $records {
        set problems {}
        set found [dict get $derived $device]
        set unit [dict get $record unit]
        set row [dict create device $device via [dict get $record via] target [dict get $record target] \
            weight [dict get $record weight] exact [dict get $record exact] nf [dict get $record nf]]

        if {[dict exists $found error]} {
            lappend problems "error: [dict get $found error]"
        } else {
            # weight and exact width
            dict set row derived_weight [dict get $found weight]
            dict set row derived_exact [dict get $found exact]
            if {abs([dict get $record weight] - [dict get $found weight]) > $weight_tolerance} {
                lappend problems "weight [dict get $record weight] disagrees with the table rows, which give [format %.6g [dict get $found weight]]"
            }
            set deviation [expr {[dict get $record exact] / [dict get $found exact] - 1.0}]
            dict set row deviation $deviation
            if {abs($deviation) > $width_tolerance} {
                lappend problems [format "exact width %s um disagrees with the table rows, which give %.6g um (%+.2f%%)" \
                    [dict get $record exact] [dict get $found exact] [expr {100.0 * $deviation}]]
            }

            # finger count from the unit's re-derived width
            if {![dict exists $records $unit]} {
                lappend problems "error: unit $unit has no size record"
            } elseif {[dict exists $derived $unit error]} {
                lappend problems "unit $unit could not be re-derived"
            } else {
                set unitRecord [dict get $records $unit]
                set even [expr {[dict exists $unitRecord even] && [dict get $unitRecord even]}]
                set unitFingers [fingers [dict get $unitRecord via] [dict get $derived $unit exact] \
                    [dict get $unitRecord wf] $even]
                set count [expr {$unit eq $device ? $unitFingers : round([dict get $record ratio] * $unitFingers)}]
                dict set row derived_nf $count
                if {$count != [dict get $record nf]} {
                    lappend problems "nf [dict get $record nf] differs from $count, the fingers of the re-derived width"
                }
                set share [expr {[dict get $record ratio] * [dict get $unitRecord id]}]
                if {[dict get $record via] ne "ron" && abs([dict get $record id] - $share) > $width_tolerance * abs($share)} {
                    lappend problems "id [dict get $record id] is not ratio [dict get $record ratio] times the id of unit $unit"
                }
            }
        }
        if {![same [dict get $record W] [expr {[dict get $record nf] * [dict get $record wf]}]]} {
            lappend problems "W [dict get $record W] is not nf [dict get $record nf] times wf [dict get $record wf]"
        }

        # every instance of the device in the netlist
        set netlist ok
        foreach name [instance_names $record] {
            lappend expected $name
            if {![dict exists $instances $name]} {
                lappend problems "instance $name is missing from the netlist"
                set netlist fail
                continue
            }
            set values [dict get $instances $name]
            foreach {key wanted label} [list W [dict get $record wf] wf L [dict get $record L] L \
                    m [dict get $record nf] nf] {
                if {![same [dict get $values [string tolower $key]] $wanted]} {
                    lappend problems "instance $name has $key=[dict get $values [string tolower $key]] where $label is $wanted"
                    set netlist fail
                }
            }
            if {[dict get $values nf] != 1} {
                lappend problems "instance $name has nf=[dict get $values nf], so its W is not one finger"
                set netlist fail
            }
        }
        dict set row netlist $netlist
        dict set row problems $problems
        dict set row verdict [expr {[llength $problems] ? "fail" : "pass"}]
        lappend rows $row
    }

    # netlist devices that no record stands for
    dict for {name values} $instances {
        if {$name ni $expected} {
            lappend errors "netlist device $name has no size record"
        }
    }
    return [list $rows $errors]
}

proc ::dsz::provenance::usage {} {
    return "usage: tclsh sizer/check_provenance.tcl BLOCK \[--tables DIR\] \[--build DIR\]"
}

proc ::dsz::provenance::main {arguments} {
    variable root

    # options
    set options [dict create --tables "" --build [file join $root build]]
    set parsed [::dsz::common::arguments $arguments $options]
    if {$parsed eq ""} {
        puts stderr [usage]
        return 2
    }
    lassign $parsed block options
    set folder [file join [dict get $options --build] $block]
    set tables [dict get $options --tables]

    # inputs
    if {[catch {
        set records [read_predicted [file join $folder predicted.txt]]
        set instances [read_netlist [file join $folder $block.spice] $block]
    } message]} {
        say "error: $message"
        say "check-provenance: 0 compared, 1 failed"
        return 1
    }
    say "check-provenance $block: [dict size $records] size records, [dict size $instances] netlist devices[expr {$tables eq "" ? "" : ", tables from $tables"}]"

    lassign [compare $records $instances $tables] rows errors
    close_tables

    # table
    set format "%-8s %-5s %-8s %10s %10s %11s %11s %8s %4s %4s %-7s %s"
    say [format $format device via target weight derived "exact um" derived "error %" nf der netlist verdict]
    set failed 0
    foreach row $rows {
        set shown {}
        foreach key {derived_weight derived_exact deviation derived_nf} {
            lappend shown [expr {[dict exists $row $key] ? [dict get $row $key] : "-"}]
        }
        lassign $shown weight exact deviation count
        if {$weight ne "-"} {
            set weight [format %.6g $weight]
            set exact [format %.6g $exact]
            set deviation [format %+.3f [expr {100.0 * $deviation}]]
        }
        if {[dict get $row via] eq "ron"} {
            set weight "-"
        }
        say [format $format [dict get $row device] [dict get $row via] [dict get $row target] \
            [dict get $row weight] $weight [dict get $row exact] $exact $deviation \
            [dict get $row nf] $count [dict get $row netlist] [dict get $row verdict]]
        if {[dict get $row verdict] ne "pass"} {
            incr failed
        }
    }

    # reasons
    foreach row $rows {
        foreach problem [dict get $row problems] {
            say "[dict get $row device]: $problem"
        }
    }
    foreach message $errors {
        say "error: $message"
    }
    incr failed [llength $errors]
    say "check-provenance: [expr {[llength $rows] + [llength $errors]}] compared, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::dsz::provenance::main $::argv]
}
