# Threshold mismatch tables

namespace eval ::dsz::mismatch {
    variable textKeys {device corner section deck}
    variable integerKeys {seed samples}
    variable numberKeys {temp w l id mean_vgs sigma_vgs avt}
    variable positiveKeys {sigma_vgs avt}
}

# Read one DEVICE.mismatch file into a dict of its keys
proc ::dsz::mismatch::read {path} {
    variable textKeys
    variable integerKeys
    variable numberKeys
    variable positiveKeys

    if {![file isfile $path]} {
        error "$path: no such mismatch table"
    }
    set chan [open $path r]
    set lines [split [::read -nonewline $chan] \n]
    close $chan

    # first line names the format
    if {[lindex $lines 0] ne "dsz-mismatch 1"} {
        error "$path:1: not a dsz-mismatch 1 file ('[lindex $lines 0]')"
    }

    set fields [dict create]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set where "$path:$lineNumber"
        if {![regexp {^(\S+) (\S+)$} $line -> key value]} {
            error "$where: expected one key and one value, found '$line'"
        }
        if {$key ni $textKeys && $key ni $integerKeys && $key ni $numberKeys} {
            error "$where: unknown key '$key'"
        }
        if {[dict exists $fields $key]} {
            error "$where: second $key line"
        }
        if {$key in $integerKeys && ![string is wideinteger -strict $value]} {
            error "$where: $key '$value' is not an integer"
        }
        if {$key in $numberKeys && ![string is double -strict $value]} {
            error "$where: $key '$value' is not a number"
        }
        if {$key in $positiveKeys && $value <= 0} {
            error "$where: $key $value is not positive"
        }
        dict set fields $key $value
    }

    # every key once
    foreach key [concat $textKeys $integerKeys $numberKeys] {
        if {![dict exists $fields $key]} {
            error "$path: no $key line"
        }
    }
    return $fields
}

# Threshold sigma in V of a gate of total width w and length l in um
proc ::dsz::mismatch::sigma_vt {avt w l} {
    foreach {name value} [list avt $avt w $w l $l] {
        if {![string is double -strict $value]} {
            error "sigma_vt: $name '$value' is not a number"
        }
    }
    set area [expr {double($w) * $l}]
    if {$area <= 0} {
        error "sigma_vt: gate area $w um x $l um is not positive"
    }
    return [expr {$avt / sqrt($area)}]
}

# Mean and sample standard deviation of a list of numbers
proc ::dsz::mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "fewer than two samples"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}
