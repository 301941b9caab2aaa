# Predicted latch and switch figures of dsm_comparator

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/check_common.tcl
source sizer/wiring.tcl

set built build/dsm_comparator/predicted.txt

# Read every record of one kind as a list of dicts
proc records {path kind} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $kind} {
            lappend found [lrange $words 1 end]
        }
    }
    return $found
}

proc predicted_op {path corner device} {
    foreach record [records $path op] {
        if {[dict get $record corner] eq $corner && [dict get $record device] eq $device} {
            return $record
        }
    }
    error "$path: no op of $device at $corner"
}

proc predicted_figure {path corner name} {
    foreach record [records $path figure] {
        if {[dict get $record corner] eq $corner && [dict get $record name] eq $name} {
            return [dict get $record value]
        }
    }
    error "$path: no figure $name at $corner"
}

# Simulate the latch's regeneration of the sized netlist at tt
proc simulate_tau {} {
    set folder build/tests/comparator
    file delete -force $folder
    file mkdir $folder
    set channel [open $folder/header.spice w]
    puts $channel ".lib [::dsz::common::kit_library] tt"
    puts $channel ".temp 27\n.param vdd=3.3"
    puts $channel ".include [file normalize build/dsm_comparator/dsm_comparator.spice]"
    # the drawn wiring of the latch nodes, which the prediction counts
    set wiring [::dsz::wiring::parse blocks/dsm_comparator/wiring.txt]
    foreach net {dm dp} {
        puts $channel ".param wire_$net=[dict get $wiring nets $net total]"
    }
    puts $channel ".param couple_latch=[dict get $wiring couples {dm dp} farads]"
    close $channel
    ::dsz::common::write_spiceinit $folder
    file copy tests/cases/comparator/regeneration.sp $folder/
    set output [exec sh -c "cd $folder && ngspice -b regeneration.sp 2>&1"]
    if {[regexp -nocase {failed!|\merror\M} $output]} {
        error "regeneration.sp failed:\n$output"
    }
    if {![regexp -line {^tau_ns = ([-0-9.e+]+)} $output -> tau]} {
        error "regeneration.sp printed no time constant:\n$output"
    }
    return $tau
}

puts "latch and switches of dsm_comparator"

test hold-opens-gate {a gate whose input is held low is predicted open, not at its node level} -body {
    set node {}
    foreach record [records $built node] {
        if {[dict get $record corner] eq "tt" && [dict get $record net] eq "dm"} {
            set node [dict get $record volts]
        }
    }
    list [expr {$node > 0.5}] [dict get [predicted_op $built tt MIMN] on] [dict get [predicted_op $built tt MRM] on]
} -result {1 0 1}

test drive-equals-on {a switch whose gate is held at a full level has rdrive equal to ron} -body {
    set record [predicted_op $built ss_hot MOP]
    expr {abs([dict get $record rdrive] / [dict get $record ron] - 1.0) < 1e-9}
} -result 1

test drive-of-open-switch {an open switch keeps a finite rdrive for the gate delays} -body {
    set record [predicted_op $built tt MON]
    list [dict get $record on] [expr {[dict get $record rdrive] < 1e5}]
} -result {0 1}

test precharge-railed {a buffer's precharge device, whose gate is clk, is closed and railed in reset} -body {
    set record [predicted_op $built tt MIMP]
    list [dict get $record on] [dict get $record railed] [dict get [predicted_op $built tt MTS] on]
} -result {1 1 0}

test latch-tau {the predicted regeneration time constant lies within 40% of a simulation of the latch} -body {
    set forecast [predicted_figure $built tt tau_latch_ns]
    set simulated [simulate_tau]
    puts [format "  tau predicted %.3f ns, simulated %.3f ns" $forecast $simulated]
    expr {abs($forecast / $simulated - 1.0) <= 0.4}
} -result 1

cleanupTests
