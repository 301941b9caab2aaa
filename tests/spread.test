# Predicted current spread of small test blocks

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/toml.tcl

set cases tests/cases/sizer
set limits $cases/limits_spread.toml
set out build/tests/spread
file delete -force $out
file mkdir $out

set corners {}
foreach entry [::dsz::toml::array [::dsz::toml::read $limits] corner] {
    lappend corners [dict get $entry name]
}

proc progress {text} {
    puts "spread.test: $text"
    flush stdout
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the sizer on a test block and return its exit status and output
proc size {block args} {
    set status [catch {exec [info nameofexecutable] sizer/size.tcl $block \
        --blocks $::cases/blocks --limits $::limits --out $::out {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# Records of one kind in a block's predicted.txt, keyed by device or by
# corner and device
proc records {block kind} {
    set result [dict create]
    foreach line [split [slurp $::out/$block/predicted.txt] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $kind} {
            continue
        }
        set pairs [lrange $words 1 end]
        if {$kind eq "op"} {
            dict set result [dict get $pairs corner] [dict get $pairs device] $pairs
        } else {
            dict set result [dict get $pairs device] $pairs
        }
    }
    return $result
}

# Threshold mismatch coefficient of a built table, read here on its own
proc avt {corner type} {
    set text [slurp build/tables/$corner/${type}_g5v0d10v5.mismatch]
    if {![regexp -line {^avt (\S+)$} $text -> value]} {
        error "no avt line in the $corner $type mismatch table"
    }
    return $value
}

# Threshold sigma of a sized device from its size record
proc sigma_vt {corner size} {
    set area [expr {[dict get $size nf] * [dict get $size wf] * [dict get $size L] * [dict get $size stack]}]
    return [expr {[avt $corner [dict get $size type]] / sqrt($area)}]
}

# Predicted and hand sigma of a device at every corner, one pair a corner
proc compare_by_hand {block device formula} {
    set sizes [records $block size]
    set ops [records $block op]
    set result {}
    foreach corner $::corners {
        set hand [apply [list {corner sizes ops} $formula] $corner $sizes $ops]
        set predicted [dict get $ops $corner $device sigma]
        puts [format "%s %s at %s: predicted %.5g A, by hand %.5g A" $block $device $corner $predicted $hand]
        lappend result [near $predicted $hand 0.01]
    }
    return $result
}

progress "sizing spreadmirror"
lassign [size spreadmirror] mirrorStatus mirrorOutput
puts $mirrorOutput

progress "sizing spreaddiff"
lassign [size spreaddiff] diffStatus diffOutput
puts $diffOutput

test spread-sizes {both test blocks size with no miss and write predicted.txt} -body {
    list $mirrorStatus [regexp {0 predicted misses} $mirrorOutput] \
        [file exists $out/spreadmirror/predicted.txt] \
        $diffStatus [regexp {0 predicted misses} $diffOutput] \
        [file exists $out/spreaddiff/predicted.txt]
} -result {0 1 1 0 1 1}

test spread-records {every op record of both blocks at every corner carries a sigma} -body {
    set missing {}
    foreach block {spreadmirror spreaddiff} {
        set ops [records $block op]
        foreach corner $corners {
            if {![dict exists $ops $corner]} {
                lappend missing "$block $corner"
                continue
            }
            dict for {device pairs} [dict get $ops $corner] {
                if {![dict exists $pairs sigma] || ![string is double -strict [dict get $pairs sigma]]} {
                    lappend missing "$block $corner $device"
                }
            }
        }
    }
    set missing
} -result {}

progress "mirror output"

test spread-mirror-by-hand {sigma of the mirror output is gm times both threshold sigmas as independent draws} -body {
    compare_by_hand spreadmirror MN2 {
        set gm [dict get $ops $corner MN2 gm]
        set diode [sigma_vt $corner [dict get $sizes MN1]]
        set output [sigma_vt $corner [dict get $sizes MN2]]
        expr {$gm * sqrt($diode ** 2 + $output ** 2)}
    }
} -result {1 1}

test spread-mirror-figure {a figure reads the mirror output's sigma} -body {
    set result {}
    foreach line [split [slurp $out/spreadmirror/predicted.txt] \n] {
        if {[regexp {^figure corner (\S+) name sigma_na value (\S+)$} $line -> corner value]} {
            set sigma [dict get [records spreadmirror op] $corner MN2 sigma]
            lappend result $corner [near $value [expr {$sigma * 1e9}] 1e-4]
        }
    }
    set result
} -result {tt 1 ss_cold 1}

test spread-reference-diode {the diode fed by the reference carries it exactly} -body {
    set result {}
    foreach block {spreadmirror spreaddiff} {
        set ops [records $block op]
        foreach corner $corners {
            lappend result [dict get $ops $corner MN1 sigma]
        }
    }
    set result
} -result {0 0 0 0}

progress "difference of mirror outputs"

test spread-difference-equal {with equal outputs the shared diode draw cancels, leaving the root sum of squares of their own parts} -body {
    compare_by_hand spreaddiff MN6 {
        set first [expr {[dict get $ops $corner MN5 gm] * [sigma_vt $corner [dict get $sizes MN5]]}]
        set second [expr {[dict get $ops $corner MN3 gm] * [sigma_vt $corner [dict get $sizes MN3]]}]
        expr {sqrt($first ** 2 + $second ** 2)}
    }
} -result {1 1}

test spread-difference-unequal {with unequal outputs the shared diode draw stays with the difference of their gm} -body {
    compare_by_hand spreaddiff MN4 {
        set gmWide [dict get $ops $corner MN2 gm]
        set gmNarrow [dict get $ops $corner MN3 gm]
        set shared [expr {($gmWide - $gmNarrow) * [sigma_vt $corner [dict get $sizes MN1]]}]
        set wide [expr {$gmWide * [sigma_vt $corner [dict get $sizes MN2]]}]
        set narrow [expr {$gmNarrow * [sigma_vt $corner [dict get $sizes MN3]]}]
        expr {sqrt($shared ** 2 + $wide ** 2 + $narrow ** 2)}
    }
} -result {1 1}

test spread-difference-correlated {the difference spreads less than its two outputs would as independent currents} -body {
    set ops [records spreaddiff op]
    set result {}
    foreach corner $corners {
        set independent [expr {hypot([dict get $ops $corner MN2 sigma], [dict get $ops $corner MN3 sigma])}]
        lappend result [expr {[dict get $ops $corner MN4 sigma] < 0.9 * $independent}]
    }
    set result
} -result {1 1}

progress "missing mismatch table"

test spread-missing-mismatch {a missing mismatch table stops the sizer with its path} -body {
    set tables $out/tables
    file mkdir $tables
    foreach corner $corners {
        file copy build/tables/$corner $tables/$corner
    }
    lassign [size spreadmirror --tables $tables --out $out/copied] completeStatus completeOutput
    puts $completeOutput
    set missing $tables/[lindex $corners end]/nfet_g5v0d10v5.mismatch
    file delete $missing
    lassign [size spreadmirror --tables $tables --out $out/copied] status output
    puts $output
    list $completeStatus $status [string match "*$missing: no such mismatch table*" $output]
} -result {0 1 1}

cleanupTests
