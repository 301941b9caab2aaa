# Sizer command on small test blocks

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/dsz.tcl

set cases tests/cases/sizer
set out build/tests/sizer
file delete -force $out

# Run the sizer on a test block and return its exit status and output
proc size {block limits} {
    set status [catch {exec [info nameofexecutable] sizer/size.tcl $block \
        --blocks $::cases/blocks --limits $::cases/$limits --out $::out \
        --pending $::cases/pending_none.txt 2>@1} output]
    return [list $status $output]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

puts "sizing a mirror"
lassign [size mirrortest limits.toml] status output
puts $output

test sizer-runs {a mirror block sizes with no miss} -body {
    list $status [regexp {0 predicted misses} $output] \
        [file exists $out/mirrortest/predicted.txt] [file exists $out/mirrortest/sizes.tcl]
} -result {0 1 1 1}

test sizer-ratio {the output device has four times the fingers of the diode} -body {
    set sizes [::dsz::output::read_sizes $out/mirrortest/sizes.tcl]
    expr {[dict get $sizes MN2 nf] == 4 * [dict get $sizes MN1 nf]
        && [dict get $sizes MN2 wf] == [dict get $sizes MN1 wf]}
} -result 1

test sizer-width-by-hand {the diode's exact width is its current over ID/W between the recorded rows} -body {
    set record [lsearch -inline -regexp [split [slurp $out/mirrortest/predicted.txt] \n] {^size device MN1 }]
    set fields [lrange $record 1 end]
    set handle [::dsz::table::open [dict get $fields table]]
    set axis [::dsz::table::info $handle vgs]
    set curve [::dsz::table::curve $handle [dict get $fields L] [dict get $fields wf] \
        [dict get $fields vsb] [dict get $fields vds] id_w]
    set gmCurve [::dsz::table::curve $handle [dict get $fields L] [dict get $fields wf] \
        [dict get $fields vsb] [dict get $fields vds] gm_id]
    set low [lsearch -real $axis [dict get $fields lo]]

    # weight from the two gm/ID rows, then ID/W at that weight
    set gmLow [lindex $gmCurve $low]
    set gmHigh [lindex $gmCurve $low+1]
    set weight [expr {($gmLow - [dict get $fields gmid]) / ($gmLow - $gmHigh)}]
    set idw [expr {[lindex $curve $low] + $weight * ([lindex $curve $low+1] - [lindex $curve $low])}]
    set width [expr {1e-6 / $idw}]
    puts "hand: weight $weight, ID/W $idw A/um, width $width um; recorded [dict get $fields exact] um"
    expr {abs($width / [dict get $fields exact] - 1.0) < 0.005}
} -result 1

puts "a predicted miss"
lassign [size tightmirror limits.toml] status output
puts $output

test sizer-miss-printed {a figure past its limit is printed as a miss, the outputs are written and the sizer stops} -body {
    list $status [regexp {miss: sink_current current_ua = [0-9.]+ at tt} $output] \
        [regexp {spec row sink_current .* verdict miss} [slurp $out/tightmirror/predicted.txt]]
} -result {1 1 1}

puts "failures keep the previous outputs"
lassign [size mirrortest limits.toml] status output
set before [slurp $out/mirrortest/predicted.txt]

test sizer-unreachable {a gm/ID target above the peak stops with the topology's file and line} -body {
    lassign [size unreachable limits.toml] status output
    list $status [regexp {unreachable/topology.tcl:15: choose sink: .*gm/ID target 40 is above the peak} $output]
} -result {1 1}

test sizer-bad-formula {a formula naming an unknown device stops with its file and line} -body {
    lassign [size badformula limits.toml] status output
    list $status [regexp {badformula/topology.tcl:19: figure current_ua: unknown device 'MN9'} $output]
} -result {1 1}

test sizer-missing-table {a missing table stops with its path} -body {
    set status [catch {exec [info nameofexecutable] sizer/size.tcl mirrortest \
        --blocks $cases/blocks --limits $cases/limits.toml --out $out \
        --tables build/tests/no_tables 2>@1} output]
    list $status [regexp {build/tests/no_tables/tt/nfet_g5v0d10v5.tbl: no such table} $output]
} -result {1 1}

test sizer-outputs-kept {failed runs leave the previous outputs untouched} -body {
    string equal $before [slurp $out/mirrortest/predicted.txt]
} -result 1

test sizer-lock-differs {a spec entry whose limit differs from the limits file stops the sizer} -body {
    lassign [size mirrortest limits_tight.toml] status output
    list $status [regexp {sink_current max 5.0 differs from the lock's 3.0} $output]
} -result {1 1}

cleanupTests
