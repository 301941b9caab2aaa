# Predicted folding pole against a second simulation

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read one figure of one corner from predicted.txt
proc predicted {path corner name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp "^figure corner $corner name $name value (\\S+)$" $line -> value]} {
            return $value
        }
    }
    error "$path: no figure $name at $corner"
}

# Simulate the folding-node impedance of the sized netlist at tt
proc simulate {} {
    set folder build/tests/poles
    file delete -force $folder
    file mkdir $folder
    set channel [open $folder/header.spice w]
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $channel ".temp 27\n.param vdd=3.3"
    puts $channel ".include [file normalize build/dsm_ota/dsm_ota.spice]"
    close $channel
    set channel [open $folder/.spiceinit w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    file copy tests/cases/poles/fold_pole.sp $folder/
    set output [exec sh -c "cd $folder && ngspice -b fold_pole.sp 2>&1"]
    if {![regexp {Compatibility modes selected: hs a} $output]} {
        error "fold_pole.sp did not run in the kit's hsa behaviour"
    }
    if {![regexp -line {^pole_mhz = ([-0-9.e+]+)} $output -> pole]} {
        error "fold_pole.sp printed no pole:\n$output"
    }
    return $pole
}

puts "folding pole of dsm_ota at tt"
set forecast [predicted build/dsm_ota/predicted.txt tt fold_pole_mhz]
set simulated [simulate]
puts [format "predicted %.2f MHz, simulated %.2f MHz" $forecast $simulated]

test poles-fold {the predicted folding pole lies within 25% of a simulation of its node} -body {
    expr {abs($forecast / $simulated - 1.0) <= 0.25}
} -result 1

cleanupTests
