# Starved cascodes of the earlier OTA sizing

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/dsz.tcl

set cases tests/cases/mismatch
set work build/tests/r13_case
file delete -force $work
file mkdir $work

# Predict one corner of a set of sizes with the present topology
proc predict {sizesPath corner} {
    set block [::dsz::topo::load blocks/dsm_ota/topology.tcl]
    dict set block conditions [::dsz::topo::conditions [::dsz::topo::load_spec blocks/dsm_ota/spec.tcl]]
    set sizes [::dsz::output::read_sizes $sizesPath]
    return [::dsz::engine::predict $block $sizes $corner]
}

# Cascode currents and out of one mismatch sample at ff_hot
proc sample {netlist seed} {
    global work
    set folder [file join $work [file rootname [file tail $netlist]]_$seed]
    file mkdir $folder
    set channel [open $folder/.spiceinit w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set probe {@m.xdut.xmc%d.msky130_fd_pr__nfet_g5v0d10v5[id]}
    set lines [list "* dsm_ota sample $seed at ff_hot" ".lib \"$library\" ff_mm" \
        ".option seed=$seed" ".temp 125" ".include \"[file normalize $netlist]\"" \
        "Vdd vdd 0 3.3" "Vss vss 0 0" "Ibias vdd ibias 0.5u" \
        "Xdut vdd vss ibias inp inn out chop dsm_ota" "Vchop chop vss 0" \
        "Vinp inp vss 1.1" "Vshift out inn 0.55" ".control" "op" \
        "print [format $probe 1] [format $probe 2] v(out)" "echo sample done" ".endc" ".end"]
    set channel [open $folder/sample.sp w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec sh -c "cd $folder && ngspice -b sample.sp 2>&1"]
    if {![regexp {Compatibility modes selected: hs a} $output] || ![regexp -line {^sample done$} $output]} {
        error "sample $seed of $netlist did not run to its end in hsa mode:\n$output"
    }
    set values {}
    foreach pattern {{xmc1\.\S+\[id\] = (\S+)} {xmc2\.\S+\[id\] = (\S+)} {v\(out\) = (\S+)}} {
        if {![regexp $pattern $output -> value] || ![string is double -strict $value]} {
            error "sample $seed of $netlist printed no value for $pattern"
        }
        lappend values $value
    }
    return $values
}

puts "prediction of the earlier sizes"
set earlier [predict $cases/dsm_ota_r13_sizes.tcl ff_hot]
set op [dict get $earlier ops MC1]
puts [format "ff_hot: MC1 %.3f uA, sigma %.3f uA" [expr {[dict get $op id] * 1e6}] [expr {[dict get $op sigma] * 1e6}]]

test r13-floor-misses {the earlier sizes miss the cascode floor at ff_hot} -body {
    lassign [dict get $earlier requires casc_floor] left right
    expr {$left < $right}
} -result 1

test r13-sigma-large {the earlier sizes predict a cascode sigma above 40% of its current at ff_hot} -body {
    expr {[dict get $op sigma] / [dict get $op id] > 0.4}
} -result 1

test r13-units-wide {the earlier tail bias units break the finger-rounding rule} -body {
    set block [::dsz::topo::load blocks/dsm_ota/topology.tcl]
    set sizes [::dsz::output::read_sizes $cases/dsm_ota_r13_sizes.tcl]
    set mb3 [dict get $sizes MB3]
    set handle [::dsz::engine::table tt pfet]
    set exact [expr {[::dsz::engine::current $block MB3] / [dict get [::dsz::table::vgs_for_gmid $handle \
        [dict get $mb3 L] [dict get $mb3 wf] 0 1.2 8] id_w]}]
    puts [format "MB3 at gm/ID 8: exact width %.3f um, drawn %s um" $exact [dict get $mb3 wf]]
    expr {[dict get $mb3 wf] / $exact > 1.25}
} -result 1

puts "samples 11 and 18 at ff_hot, earlier and present netlists"
foreach seed {11 18} {
    lassign [sample $cases/dsm_ota_r13.spice $seed] left right out
    puts [format "earlier, seed %d: MC1 %.3g A, MC2 %.3g A, out %.3f V" $seed $left $right $out]
    test r13-dead-$seed "the earlier netlist has no cascode current in sample $seed" -body {
        expr {abs($left) < 1e-8 && abs($right) < 1e-8}
    } -result 1

    lassign [sample netlist/dsm_ota.spice $seed] left right out
    puts [format "present, seed %d: MC1 %.3g A, MC2 %.3g A, out %.3f V" $seed $left $right $out]
    test r13-alive-$seed "the present netlist keeps half the cascode current in sample $seed" -body {
        expr {abs($left) > 0.5e-6 && abs($right) > 0.5e-6 && abs($out - 1.65) < 0.05}
    } -result 1
}

cleanupTests
