# Finger width in mirror predictions

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/dsz.tcl

# Simulate the mirror at one corner and return the output current and VSG
proc simulate {corner section temp} {
    set folder build/tests/mirror/$corner
    file delete -force $folder
    file mkdir $folder
    set channel [open $folder/header.sp w]
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section"
    puts $channel ".temp $temp"
    close $channel
    set channel [open $folder/.spiceinit w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    file copy tests/cases/mirror/pmos_mirror.sp $folder/
    set output [exec sh -c "cd $folder && ngspice -b pmos_mirror.sp 2>&1"]
    if {![regexp {Compatibility modes selected: hs a} $output]} {
        error "mirror deck at $corner did not run in the kit's hsa behaviour"
    }
    if {![regexp -line {^iout = ([-0-9.e+]+)} $output -> current]
        || ![regexp -line {^vsg = ([-0-9.e+]+)} $output -> vsg]} {
        error "mirror deck at $corner printed no result:\n$output"
    }
    return [list $current $vsg]
}

# Predict the output current from the tables, settling the diode's VDS
proc predict {corner outputFinger} {
    set handle [::dsz::table::open build/tables/$corner/pfet_g5v0d10v5.tbl]
    set vds 1.2
    for {set pass 0} {$pass < 20} {incr pass} {
        set point [::dsz::table::vgs_for_idw $handle 1 2 0 $vds [expr {0.5e-6 / 2.0}]]
        set vds [dict get $point vgs]
    }
    set output [::dsz::table::at $handle 1 $outputFinger 0 0.8 $vds]
    return [list [expr {[dict get $output id_w] * 20.0}] $vds]
}

puts "mirror of a 2 um finger into 2 x 10 um at ss_cold"
lassign [simulate ss_cold ss -40] simulated vsg
lassign [predict ss_cold 10] kept predictedVsg
lassign [predict ss_cold 2] ignored -
puts [format "simulated %.3f uA, finger width kept %.3f uA, ignored %.3f uA, VSG %.3f V against %.3f V" \
    [expr {$simulated * 1e6}] [expr {$kept * 1e6}] [expr {$ignored * 1e6}] $vsg $predictedVsg]

test mirror-kept {with the finger width kept, the prediction lies within 5% of ngspice} -body {
    expr {abs($kept / $simulated - 1.0) <= 0.05}
} -result 1

test mirror-ignored {with the finger width ignored, the prediction is off by more than 20%} -body {
    expr {abs($ignored / $simulated - 1.0) > 0.20}
} -result 1

test mirror-diode {the predicted diode VSG lies within 10 mV of ngspice} -body {
    expr {abs($predictedVsg - $vsg) <= 0.010}
} -result 1

cleanupTests
