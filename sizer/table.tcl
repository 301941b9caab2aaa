# gm/ID table reader

namespace eval ::dsz::table {
    variable state
    variable blocks
    variable positions
    variable counter 0
    variable axisNames {vgs vds vsb l wf}
    variable textKeys {device corner section kind deck library}
    variable numberKeys {temp unit_l frequency}
    variable requiredKeys {device corner section temp kind deck library columns units layout body}
    variable maxHeaderLines 64
}

# Interpolate between two rows: weight 0 gives low, weight 1 gives high
proc ::dsz::table::blend {low high weight} {
    expr {(1.0 - $weight) * $low + $weight * $high}
}

proc ::dsz::table::open {path} {
    variable state
    variable counter
    variable axisNames
    variable textKeys
    variable numberKeys
    variable requiredKeys
    variable maxHeaderLines

    if {![file isfile $path]} {
        error "$path: no such table"
    }
    set chan [::open $path rb]
    set fields {}
    set axes {}
    set lineNumber 0
    set ended 0
    if {[catch {
        while {!$ended} {
            if {[gets $chan line] < 0} {
                error "$path:$lineNumber: header ends without an end line"
            }
            incr lineNumber
            set where "$path:$lineNumber"
            if {$lineNumber > $maxHeaderLines} {
                error "$where: header has no end line in its first $maxHeaderLines lines"
            }
            if {![regexp {^[[:print:]]*$} $line]} {
                error "$where: unreadable header line"
            }
            set words [regexp -all -inline {\S+} $line]
            set values [lassign $words key]

            # first line names the format
            if {$lineNumber == 1} {
                if {$line ne "dsz-table 1"} {
                    error "$where: not a dsz-table 1 header ('$line')"
                }
                continue
            }

            if {$key in $textKeys || $key in $numberKeys} {
                if {[llength $values] != 1} {
                    error "$where: $key takes one value, found [llength $values]"
                }
                if {$key in $numberKeys && ![string is double -strict [lindex $values 0]]} {
                    error "$where: $key '[lindex $values 0]' is not a number"
                }
                if {[dict exists $fields $key]} {
                    error "$where: second $key line"
                }
                dict set fields $key [lindex $values 0]
                continue
            }
            switch -- $key {
                axis {
                    lassign $values name unit count
                    set list [lrange $values 3 end]
                    if {$name ni $axisNames} {
                        error "$where: unknown axis '$name'"
                    }
                    if {[dict exists $axes $name]} {
                        error "$where: second axis $name"
                    }
                    if {![string is integer -strict $count] || $count < 1} {
                        error "$where: axis $name count '$count' is not a positive integer"
                    }
                    if {[llength $list] != $count} {
                        error "$where: axis $name declares $count values but lists [llength $list]"
                    }
                    set previous {}
                    foreach value $list {
                        if {![string is double -strict $value]} {
                            error "$where: axis $name value '$value' is not a number"
                        }
                        if {$previous ne {} && $value <= $previous} {
                            error "$where: axis $name is not ascending at $value"
                        }
                        set previous $value
                    }
                    dict set axes $name $list
                    dict set fields axisunit_$name $unit
                }
                columns - units {
                    set count [lindex $values 0]
                    set list [lrange $values 1 end]
                    if {![string is integer -strict $count] || $count < 1} {
                        error "$where: $key count '$count' is not a positive integer"
                    }
                    if {[llength $list] != $count} {
                        error "$where: $key declares $count entries but lists [llength $list]"
                    }
                    if {[dict exists $fields $key]} {
                        error "$where: second $key line"
                    }
                    if {$key eq "columns" && [llength [lsort -unique $list]] != $count} {
                        error "$where: column names repeat"
                    }
                    dict set fields $key $list
                    dict set fields ${key}Line $lineNumber
                }
                layout {
                    if {$values ne {l wf vsb vds column vgs}} {
                        error "$where: layout '$values' is not 'l wf vsb vds column vgs'"
                    }
                    dict set fields layout $values
                }
                body {
                    lassign $values format size
                    if {[llength $values] != 2 || $format ne "float32le" || ![string is wideinteger -strict $size]} {
                        error "$where: body line must read 'body float32le BYTES'"
                    }
                    dict set fields body $size
                    dict set fields bodyLine $lineNumber
                }
                end {
                    if {$values ne {}} {
                        error "$where: end line carries '$values'"
                    }
                    set ended 1
                }
                default {
                    error "$where: unknown header key '$key'"
                }
            }
        }

        # header complete and consistent
        foreach key $requiredKeys {
            if {![dict exists $fields $key]} {
                error "$path:$lineNumber: header has no $key line"
            }
        }
        foreach name $axisNames {
            if {![dict exists $axes $name]} {
                error "$path:$lineNumber: header has no axis $name"
            }
        }
        set columnCount [llength [dict get $fields columns]]
        if {[llength [dict get $fields units]] != $columnCount} {
            error "$path:[dict get $fields unitsLine]: [llength [dict get $fields units]] units for $columnCount columns"
        }
        set size [expr {4 * $columnCount}]
        foreach name $axisNames {
            set size [expr {$size * [llength [dict get $axes $name]]}]
        }
        if {[dict get $fields body] != $size} {
            error "$path:[dict get $fields bodyLine]: body line gives [dict get $fields body] bytes, the axes and $columnCount columns need $size"
        }
        set start [tell $chan]
        set found [expr {[file size $path] - $start}]
        if {$found != $size} {
            error "$path: truncated, body expected $size bytes and found $found"
        }
    } message]} {
        ::close $chan
        return -code error $message
    }

    set handle [namespace current]::table[incr counter]
    set columnIndex {}
    foreach column [dict get $fields columns] {
        dict set columnIndex $column [dict size $columnIndex]
    }
    set state($handle) [dict create path $path chan $chan start $start \
        fields $fields axes $axes columnIndex $columnIndex \
        rows [llength [dict get $axes vgs]] columnCount $columnCount]
    return $handle
}

proc ::dsz::table::close {handle} {
    variable state
    variable blocks
    variable positions
    set chan [dict get [handleState $handle] chan]
    ::close $chan
    unset state($handle)
    array unset blocks $handle,*
    array unset positions $handle,*
    return
}

proc ::dsz::table::handleState {handle} {
    variable state
    if {![::info exists state($handle)]} {
        error "no open table $handle"
    }
    return $state($handle)
}

proc ::dsz::table::info {handle key} {
    variable axisNames
    set table [handleState $handle]
    if {$key in $axisNames} {
        return [dict get $table axes $key]
    }
    if {$key eq "path"} {
        return [dict get $table path]
    }
    if {[dict exists $table fields $key]} {
        return [dict get $table fields $key]
    }
    error "[dict get $table path]: no header field $key"
}

# Position of a value that must lie on an axis, kept once found
proc ::dsz::table::gridIndex {handle axis value} {
    variable positions
    set key $handle,$axis,$value
    if {[::info exists positions($key)]} {
        return $positions($key)
    }
    set table [handleState $handle]
    set path [dict get $table path]
    if {![string is double -strict $value]} {
        error "$path: $axis '$value' is not a number"
    }
    set position 0
    foreach grid [dict get $table axes $axis] {
        if {abs($grid - $value) <= 1e-9 * max(1.0, abs($grid))} {
            set positions($key) $position
            return $position
        }
        incr position
    }
    error "$path: $axis $value is off the grid ([dict get $table axes $axis])"
}

# Neighbouring positions and weight of a value inside an axis
proc ::dsz::table::bracket {handle axis value} {
    set table [handleState $handle]
    set path [dict get $table path]
    if {![string is double -strict $value]} {
        error "$path: $axis '$value' is not a number"
    }
    set grid [dict get $table axes $axis]
    set last [expr {[llength $grid] - 1}]
    set tolerance [expr {1e-9 * max(1.0, abs($value))}]
    if {$value < [lindex $grid 0] - $tolerance || $value > [lindex $grid end] + $tolerance} {
        error "$path: $axis $value is outside the grid ([lindex $grid 0] to [lindex $grid end])"
    }
    for {set position 0} {$position <= $last} {incr position} {
        if {abs([lindex $grid $position] - $value) <= $tolerance} {
            return [list $position $position 0.0]
        }
        if {[lindex $grid $position+1] > $value} {
            set low [lindex $grid $position]
            set high [lindex $grid $position+1]
            return [list $position [expr {$position + 1}] [expr {($value - $low) / ($high - $low)}]]
        }
    }
    error "$path: $axis $value could not be placed on the grid"
}

# Every column over VGS at one grid point, read once and kept
proc ::dsz::table::block {handle lengthIndex widthIndex vsbIndex vdsIndex} {
    variable blocks
    set key $handle,$lengthIndex,$widthIndex,$vsbIndex,$vdsIndex
    if {[::info exists blocks($key)]} {
        return $blocks($key)
    }
    set table [handleState $handle]
    set axes [dict get $table axes]
    set count [expr {[dict get $table columnCount] * [dict get $table rows]}]
    set position [expr {(($lengthIndex * [llength [dict get $axes wf]] + $widthIndex) \
        * [llength [dict get $axes vsb]] + $vsbIndex) * [llength [dict get $axes vds]] + $vdsIndex}]
    set chan [dict get $table chan]
    seek $chan [expr {[dict get $table start] + 4 * $count * $position}]
    set bytes [read $chan [expr {4 * $count}]]
    if {[string length $bytes] != 4 * $count} {
        error "[dict get $table path]: truncated, block $position expected [expr {4 * $count}] bytes and found [string length $bytes]"
    }
    binary scan $bytes r* values
    set blocks($key) $values
    return $values
}

proc ::dsz::table::columnIndex {handle column} {
    set table [handleState $handle]
    if {![dict exists $table columnIndex $column]} {
        error "[dict get $table path]: no column $column"
    }
    return [dict get $table columnIndex $column]
}

proc ::dsz::table::curve {handle l wf vsb vds column} {
    set table [handleState $handle]
    set rows [dict get $table rows]
    set values [block $handle [gridIndex $handle l $l] [gridIndex $handle wf $wf] \
        [gridIndex $handle vsb $vsb] [gridIndex $handle vds $vds]]
    set first [expr {[columnIndex $handle $column] * $rows}]
    return [lrange $values $first [expr {$first + $rows - 1}]]
}

# The curves around an off-grid VSB and VDS, with their weights
proc ::dsz::table::neighbours {handle l wf vsb vds} {
    set lengthIndex [gridIndex $handle l $l]
    set widthIndex [gridIndex $handle wf $wf]
    lassign [bracket $handle vsb $vsb] vsbLow vsbHigh vsbWeight
    lassign [bracket $handle vds $vds] vdsLow vdsHigh vdsWeight
    set result {}
    foreach vsbIndex [list $vsbLow $vsbHigh] {
        foreach vdsIndex [list $vdsLow $vdsHigh] {
            lappend result [block $handle $lengthIndex $widthIndex $vsbIndex $vdsIndex]
        }
    }
    return [list $result $vsbWeight $vdsWeight]
}

# One column at one VGS row position pair, across the neighbouring curves
proc ::dsz::table::mix {curves vsbWeight vdsWeight offsetLow offsetHigh vgsWeight} {
    set values {}
    foreach samples $curves {
        lappend values [blend [lindex $samples $offsetLow] [lindex $samples $offsetHigh] $vgsWeight]
    }
    lassign $values lowLow lowHigh highLow highHigh
    return [blend [blend $lowLow $lowHigh $vdsWeight] [blend $highLow $highHigh $vdsWeight] $vsbWeight]
}

proc ::dsz::table::at {handle l wf vsb vds vgs} {
    set table [handleState $handle]
    set rows [dict get $table rows]
    lassign [neighbours $handle $l $wf $vsb $vds] curves vsbWeight vdsWeight
    lassign [bracket $handle vgs $vgs] vgsLow vgsHigh vgsWeight
    lassign $curves lowLow lowHigh highLow highHigh

    # the same blends as mix, written out once for every column
    set result {}
    dict for {column position} [dict get $table columnIndex] {
        set low [expr {$position * $rows + $vgsLow}]
        set high [expr {$position * $rows + $vgsHigh}]
        set a [expr {(1.0 - $vgsWeight) * [lindex $lowLow $low] + $vgsWeight * [lindex $lowLow $high]}]
        set b [expr {(1.0 - $vgsWeight) * [lindex $lowHigh $low] + $vgsWeight * [lindex $lowHigh $high]}]
        set c [expr {(1.0 - $vgsWeight) * [lindex $highLow $low] + $vgsWeight * [lindex $highLow $high]}]
        set d [expr {(1.0 - $vgsWeight) * [lindex $highHigh $low] + $vgsWeight * [lindex $highHigh $high]}]
        set near [expr {(1.0 - $vdsWeight) * $a + $vdsWeight * $b}]
        set far [expr {(1.0 - $vdsWeight) * $c + $vdsWeight * $d}]
        dict set result $column [expr {(1.0 - $vsbWeight) * $near + $vsbWeight * $far}]
    }
    return $result
}

proc ::dsz::table::vgs_for_gmid {handle l wf vsb vds gmid} {
    set table [handleState $handle]
    set path [dict get $table path]
    if {![string is double -strict $gmid]} {
        error "$path: gm/ID target '$gmid' is not a number"
    }
    set where "$path at L $l WF $wf VSB $vsb VDS $vds"
    set vgs [dict get $table axes vgs]
    set gm [curve $handle $l $wf $vsb $vds gm_id]
    set current [curve $handle $l $wf $vsb $vds id_w]

    # Walk back from strong inversion to the nearest peak. The kit's deep
    # subthreshold rows rise again towards VGS = 0, and that rise is no part
    # of the side that sizing may use.
    set last [expr {[llength $gm] - 1}]
    set peak $last
    while {$peak > 0 && [lindex $gm $peak-1] >= [lindex $gm $peak]} {
        incr peak -1
    }
    set peakValue [lindex $gm $peak]
    if {$gmid > $peakValue} {
        error "$where: gm/ID target $gmid is above the peak $peakValue (VGS [lindex $vgs $peak])"
    }
    if {$gmid < [lindex $gm $last]} {
        error "$where: gm/ID target $gmid is below [lindex $gm $last], the last point of the side from the peak $peakValue (VGS [lindex $vgs $last])"
    }

    # rows that bracket the target
    if {$last == $peak} {
        set low $peak
        set high $peak
        set weight 0.0
    } else {
        set low $peak
        while {[lindex $gm $low+1] > $gmid} {
            incr low
        }
        set high [expr {$low + 1}]
        set span [expr {[lindex $gm $low] - [lindex $gm $high]}]
        set weight [expr {$span > 0.0 ? ([lindex $gm $low] - $gmid) / $span : 0.0}]
    }
    return [dict create \
        vgs [blend [lindex $vgs $low] [lindex $vgs $high] $weight] \
        lo [lindex $vgs $low] hi [lindex $vgs $high] weight $weight \
        id_w [blend [lindex $current $low] [lindex $current $high] $weight]]
}

proc ::dsz::table::vgs_for_idw {handle l wf vsb vds idw} {
    set table [handleState $handle]
    set path [dict get $table path]
    if {![string is double -strict $idw]} {
        error "$path: ID/W target '$idw' is not a number"
    }
    set rows [dict get $table rows]
    set vgs [dict get $table axes vgs]
    set offset [expr {[columnIndex $handle id_w] * $rows}]
    lassign [neighbours $handle $l $wf $vsb $vds] curves vsbWeight vdsWeight
    lassign $curves lowLow lowHigh highLow highHigh
    set where "$path at L $l WF $wf VSB $vsb VDS $vds"
    set first [mix $curves $vsbWeight $vdsWeight $offset $offset 0.0]
    set lastRow [expr {$offset + $rows - 1}]
    set last [mix $curves $vsbWeight $vdsWeight $lastRow $lastRow 0.0]
    if {$idw < $first || $idw > $last} {
        error "$where: ID/W target $idw A/um is outside the table ($first to $last)"
    }

    # bisect for the first row at or above the target, mixing only the
    # rows visited, because ID/W rises with VGS
    if {$idw <= $first} {
        set solution [lindex $vgs 0]
    } else {
        set low 0
        set high [expr {$rows - 1}]
        set lowValue $first
        set highValue $last
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            set row [expr {$offset + $middle}]
            set near [expr {(1.0 - $vdsWeight) * [lindex $lowLow $row] + $vdsWeight * [lindex $lowHigh $row]}]
            set far [expr {(1.0 - $vdsWeight) * [lindex $highLow $row] + $vdsWeight * [lindex $highHigh $row]}]
            set value [expr {(1.0 - $vsbWeight) * $near + $vsbWeight * $far}]
            if {$value < $idw} {
                set low $middle
                set lowValue $value
            } else {
                set high $middle
                set highValue $value
            }
        }
        set weight [expr {($idw - $lowValue) / ($highValue - $lowValue)}]
        set solution [blend [lindex $vgs $low] [lindex $vgs $high] $weight]
    }
    set result [at $handle $l $wf $vsb $vds $solution]
    dict set result vgs $solution
    return $result
}
