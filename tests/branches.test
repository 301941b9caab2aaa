# Branch currents, spec conditions, pending rows and the search order

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/dsz.tcl

testConstraint committed [file readable build/dsm_ota/predicted.txt]

set cases tests/cases/sizer
set blocks $cases/blocks
set out build/tests/branches
file delete -force $out

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the sizer on the branch test block and return its exit status and output
proc size {folder args} {
    set status [catch {exec [info nameofexecutable] sizer/size.tcl branchload \
        --blocks $::blocks --out $::out/$folder {*}$args 2>@1} output]
    return [list $status $output]
}

# One record of predicted.txt as a dict, the kind word left out
proc record {path pattern} {
    set line [lsearch -inline -regexp [split [slurp $path] \n] $pattern]
    if {$line eq ""} {
        error "$path: no record '$pattern'"
    }
    return [lrange $line 1 end]
}

# Load a topology from text written into the work folder
proc topology {name text} {
    file mkdir $::out
    set path $::out/$name.tcl
    set channel [open $path w]
    puts $channel $text
    close $channel
    if {[catch {::dsz::topo::load $path} block]} {
        return "error: $block"
    }
    return $block
}

set head {
block branchtest
ports vdd vss ibias out
supply vdd
ground vss
reference ibias 1e-6
pin vdd 3.3
pin vss 0
}
set tail {
device MN1 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MN2 nfet d out g ibias s vss b vss role sink current {load} vds 1.65 vsb 0
group sink MN1 MN2
choose sink gmid {16} L {4} wf {1}
flow MN2 {mirror(MN1)}
node ibias {vgs(MN1)}
node out {1.65}
figure current_ua {id(MN2) * 1e6}
row nfet MN1 MN2
}

puts "branch declarations"

test branch-start-off-grid {a start that is not one of the values stops} -body {
    topology start "$head\nbranch load start 3 values {1 2 4}\n$tail"
} -match glob -result {error: *start.tcl:*: branch load: start 3 is not one of its values}

test branch-negative {a value that is not positive stops} -body {
    topology negative "$head\nbranch load start 1 values {1 -2}\n$tail"
} -match glob -result {error: *negative.tcl:*: branch load: value '-2' is not a positive number}

test branch-garbled {a value that is no number stops} -body {
    topology garbled "$head\nbranch load start 1 values {1 two}\n$tail"
} -match glob -result {error: *garbled.tcl:*: branch load: value 'two' is not a positive number}

test branch-missing-values {a branch without values stops} -body {
    topology novalues "$head\nbranch load start 1\n$tail"
} -match glob -result {error: *novalues.tcl:*: branch load: missing 'values'}

test branch-twice {a branch declared twice stops} -body {
    topology twice "$head\nbranch load start 1 values {1 2}\nbranch load start 1 values {1 2}\n$tail"
} -match glob -result {error: *twice.tcl:*: branch load declared twice}

test branch-undeclared {a current that reads an undeclared branch stops} -body {
    topology undeclared "$head\n$tail"
} -match glob -result {error: *undeclared.tcl:*: device MN2: current 'load' reads 'load', which is no branch declared above}

test branch-exponent {a number with an exponent is no branch name} -body {
    set block [topology exponent "$head\nbranch load start 1 values {1 2}\n[string map {{current 1 } {current 1e0 }} $tail]"]
    dict get $block devices MN1 current
} -result 1.0

test branch-resolve {a design's branch values set the currents and the sorted grid} -body {
    set block [topology resolve "$head\nbranch load start 2 values {4 0.5 2 1}\n$tail"]
    set resolved [::dsz::topo::resolve $block {load 4}]
    list [dict get $block branches load values] [dict get $block devices MN2 current] \
        [dict get $resolved devices MN2 current]
} -result {{0.5 1 2 4} 2 4}

test branch-unit-both-orders {the group unit is the member of least current in each design} -body {
    set block [topology units "$head\nbranch load start 2 values {0.5 2}\n$tail"]
    list [dict get [::dsz::topo::resolve $block {load 2}] groups sink unit] \
        [dict get [::dsz::topo::resolve $block {load 0.5}] groups sink unit]
} -result {MN1 MN2}

puts "spec conditions"

set block [::dsz::topo::load $blocks/branchload/topology.tcl]

test condition-good {the entry that names the load it reads has no problem} -body {
    set spec [::dsz::topo::load_spec $blocks/branchload/spec.tcl]
    list [::dsz::topo::check_conditions $block $spec] [::dsz::topo::conditions $spec]
} -result {{} {cload 4e-12}}

test condition-unnamed {a figure that reads a load its entry does not name is a problem} -body {
    ::dsz::topo::check_conditions $block [::dsz::topo::load_spec $blocks/branchload/spec_unnamed.tcl]
} -match glob -result {{*spec_unnamed.tcl:2: load_slew: figure slew_vus reads condition cload, which the entry does not name}}

test condition-unread {a condition that the figure never reads is a problem} -body {
    ::dsz::topo::check_conditions $block [::dsz::topo::load_spec $blocks/branchload/spec_unread.tcl]
} -match glob -result {{*spec_unread.tcl:2: load_slew: condition vcm is never read by figure slew_vus}}

test condition-garbled {a condition list of odd length stops} -body {
    catch {::dsz::topo::load_spec $blocks/branchload/spec_garbled.tcl} message
    set message
} -match glob -result {*spec_garbled.tcl:2: entry load_slew: 'when' must be pairs of a condition name and a value}

test condition-word {a condition value that is no number stops} -body {
    catch {::dsz::topo::load_spec $blocks/branchload/spec_word.tcl} message
    set message
} -match glob -result {*spec_word.tcl:2: entry load_slew: condition cload value 'four' is not a number}

test condition-two-values {one condition given two values stops} -body {
    catch {::dsz::topo::conditions [::dsz::topo::load_spec $blocks/branchload/spec_two_loads.tcl]} message
    set message
} -match glob -result {*spec_two_loads.tcl:3: load_supply gives condition cload as 8e-12, and load_slew gives it as 4e-12}

test condition-through-figures {a rule and a figure read the load through other figures} -body {
    set ota [::dsz::topo::load blocks/dsm_ota/topology.tcl]
    set problems [::dsz::topo::check_conditions $ota [::dsz::topo::load_spec tests/cases/retarget/no_load_spec.tcl]]
    list [llength $problems] [lsearch -all -inline -glob $problems *fold_pole*]
} -match glob -result {3 {{*topology.tcl:*: require fold_pole reads condition cload, which no spec entry gives}}}

test condition-bench-load {the committed spec's load is the load of the ota_ac bench} -body {
    set spec [::dsz::topo::load_spec blocks/dsm_ota/spec.tcl]
    regexp -line {^Cload out vss (\S+)p$} [slurp benches/ota_ac.sp] -> picofarads
    expr {abs([dict get [::dsz::topo::conditions $spec] cload] - $picofarads * 1e-12) < 1e-18}
} -result 1

# A designer can want the unity-gain frequency at the largest load and the
# phase margin at the smallest, which needs one set of figures a set of
# conditions. The sizer takes one value a condition name.
test condition_sets {a spec may give two entries two loads} -body {
    ::dsz::topo::conditions [::dsz::topo::load_spec tests/cases/retarget/two_loads_spec.tcl]
} -result {cload 1e-11}

puts "pending rows and binding rows"

test pending-exact {a row of any design holds its spec item} -body {
    set keys [::dsz::topo::read_pending $cases/pending_supply.txt]
    list [::dsz::topo::pending_holds $keys spec:load_supply] [::dsz::topo::pending_holds $keys spec:load_slew]
} -result {1 0}

test pending-other {rows of a longer name or another check hold nothing} -body {
    ::dsz::topo::pending_holds [::dsz::topo::read_pending $cases/pending_other.txt] spec:load_supply
} -result 0

test pending-pattern {a pattern row holds every item it matches} -body {
    set keys [::dsz::topo::read_pending $cases/pending_pattern.txt]
    list [::dsz::topo::pending_holds $keys spec:load_supply] [::dsz::topo::pending_holds $keys spec:sink_current]
} -result {1 0}

test pending-missing {a missing pending file stops} -body {
    catch {::dsz::topo::read_pending $cases/no_such_pending.txt} message
    set message
} -result {tests/cases/sizer/no_such_pending.txt: no such file}

test binding-rows {stretch rows do not bind} -body {
    ::dsz::topo::binding_rows [::dsz::toml::read signoff/channel.limits.toml] dsm_ota
} -result {ota_gain ota_ugf ota_pm ota_supply}

puts "search order"

proc rated {shortfall supply area {pruned 0}} {
    dict create shortfall $shortfall supply $supply area $area pruned $pruned
}

test better-shortfall {less shortfall wins over less supply, in both orders} -body {
    list [::dsz::engine::better [rated -0.1 9e-6 100] [rated -0.2 5e-6 10]] \
        [::dsz::engine::better [rated -0.2 5e-6 10] [rated -0.1 9e-6 100]]
} -result {1 0}

test better-supply {with no shortfall less supply wins over less area, in both orders} -body {
    list [::dsz::engine::better [rated 0.0 8e-6 900] [rated 0.0 9e-6 100]] \
        [::dsz::engine::better [rated 0.0 9e-6 100] [rated 0.0 8e-6 900]]
} -result {1 0}

test better-area {at equal supply less area wins, in both orders} -body {
    list [::dsz::engine::better [rated 0.0 8e-6 100] [rated 0.0 8e-6 101]] \
        [::dsz::engine::better [rated 0.0 8e-6 101] [rated 0.0 8e-6 100]]
} -result {1 0}

test better-equal {an equal design is no better} -body {
    ::dsz::engine::better [rated 0.0 8e-6 100] [rated 0.0 8e-6 100]
} -result 0

test better-pruned {a pruned trial is never better} -body {
    ::dsz::engine::better [rated 0.0 1e-6 1 1] [rated -5.0 9e-6 100]
} -result 0

test step-all-ends {every branch steps together, one at the end of its grid staying there} -body {
    set ota [::dsz::topo::load blocks/dsm_ota/topology.tcl]
    set design [::dsz::engine::start_design $ota]
    set up [::dsz::engine::step_all $ota $design 1]
    list [dict get $up branch:tail ratio] [dict get $up branch:casc ratio] [dict get $up branch:bias ratio] \
        [::dsz::engine::step_branch $ota bias $design 1]
} -result {12 2.5 0.5 {}}

test ratio-margin {a member whose ratio is no whole number of unit fingers falls short} -body {
    set sizes [dict create \
        MN1 {via gmid unit MN1 nf 2 wf 1 exact 2.0 ratio 1 unit_fingers 2} \
        MN2 {via gmid unit MN1 nf 7 wf 1 exact 7.0 ratio 3.5 unit_fingers 2} \
        MN3 {via gmid unit MN1 nf 7 wf 1 exact 6.5 ratio 3.25 unit_fingers 2}]
    lmap margin [::dsz::engine::size_margins $sizes] {
        list [lindex $margin 1] [expr {[lindex $margin 0] >= 0}]
    }
} -result {{{finger rounding MN1} 1} {{mirror ratio MN2} 1} {{mirror ratio MN3} 0}}

test unit-below-finger {a unit asked for a fraction of a finger and drawn as one falls short} -body {
    set sizes [dict create MN1 {via gmid unit MN1 nf 1 wf 1 exact 0.3 ratio 1 unit_fingers 1}]
    expr {[lindex [::dsz::engine::size_margins $sizes] 0 0] < 0}
} -result 1

puts "sizing the branch test block at 4 pF and 8 pF"
lassign [size light --limits $cases/limits.toml --pending $cases/pending_none.txt] light_status light_output
puts $light_output
lassign [size heavy --limits $cases/limits.toml --pending $cases/pending_none.txt \
    --spec $blocks/branchload/spec_heavy.tcl] heavy_status heavy_output
puts $heavy_output

test branch-follows-load {the sink current follows the load: 5 units at 4 pF, 10 at 8 pF} -body {
    list $light_status $heavy_status \
        [dict get [record $out/light/branchload/predicted.txt {^branch name load }] ratio] \
        [dict get [record $out/heavy/branchload/predicted.txt {^branch name load }] ratio]
} -result {0 0 5 10}

test branch-condition-record {the load is recorded for the checks} -body {
    record $out/heavy/branchload/predicted.txt {^condition }
} -result {name cload value 8e-12}

test branch-least-current {one grid step less current misses the slew with its margin} -body {
    set spec [::dsz::topo::load_spec $blocks/branchload/spec.tcl]
    set loaded $block
    dict set loaded conditions [::dsz::topo::conditions $spec]
    set design [::dsz::engine::start_design $loaded]
    set results {}
    foreach value {4 5} {
        dict set design branch:load ratio $value
        set ::dsz::engine::memo [dict create]
        lappend results [expr {[dict get [::dsz::engine::rate $loaded $spec {tt ss_cold} $design ""] shortfall] < 0}]
    }
    set results
} -result {1 0}

test branch-supply-by-hand {the supply current is the reference and the load's current} -body {
    set supply [dict get [record $out/light/branchload/predicted.txt {^supply }] id]
    set idd [dict get [record $out/light/branchload/predicted.txt {^figure corner tt name idd_ua }] value]
    puts "supply: drawn [expr {$supply * 1e6}] uA, hand 1 + 5 uA, predicted at tt $idd uA"
    list [expr {abs($supply - 6e-6) < 1e-12}] [expr {abs($idd / 6.0 - 1.0) < 0.05}]
} -result {1 1}

puts "misses and the exit status"

test miss-stops {a binding row that misses stops with a non-zero status, the outputs written} -body {
    lassign [size supply --limits $cases/limits_branch_supply.toml --pending $cases/pending_none.txt \
        --spec $blocks/branchload/spec_supply.tcl] status output
    list $status [regexp {miss: load_supply idd_ua = [0-9.]+ at tt\n} $output] \
        [regexp {stopped by predicted misses of [a-z_, ]*load_supply, which tests/cases/sizer/pending_none.txt does not hold} $output] \
        [file exists $out/supply/branchload/sizes.tcl]
} -result {1 1 1 1}

test miss-pending {pending rows let the misses through} -body {
    lassign [size supplypending --limits $cases/limits_branch_supply.toml --pending $cases/pending_pattern.txt \
        --spec $blocks/branchload/spec_supply.tcl] status output
    list $status [regexp {miss: load_supply idd_ua = [0-9.]+ at tt \(pending\)} $output]
} -result {0 1}

test miss-other-pending {rows of other names hold nothing} -body {
    lassign [size supplyother --limits $cases/limits_branch_supply.toml --pending $cases/pending_other.txt \
        --spec $blocks/branchload/spec_supply.tcl] status output
    set status
} -result 1

test miss-stretch {a stretch row is left out of the search, and its miss is printed and does not stop} -body {
    lassign [size supplystretch --limits $cases/limits_branch_stretch.toml --pending $cases/pending_none.txt \
        --spec $blocks/branchload/spec_supply.tcl] status output
    list $status [regexp {miss: load_supply idd_ua = [0-9.]+ at tt \(stretch\)} $output] \
        [dict get [record $out/supplystretch/branchload/predicted.txt {^branch name load }] ratio]
} -result {0 1 5}

test miss-no-pending-file {a missing pending file stops the sizer} -body {
    lassign [size nopending --limits $cases/limits.toml --pending $cases/no_such_pending.txt] status output
    list $status [regexp {no_such_pending.txt: no such file} $output]
} -result {1 1}

puts "neighbours of the committed dsm_ota"

# The design behind build/dsm_ota/predicted.txt: each choice from its unit's
# size record, each switch from its own, each branch from its record
proc committed_design {block path} {
    set records [dict create]
    set design [dict create]
    foreach line [split [slurp $path] \n] {
        switch -- [lindex $line 0] {
            size { dict set records [dict get [lrange $line 1 end] device] [lrange $line 1 end] }
            branch { dict set design branch:[dict get [lrange $line 1 end] name] ratio [dict get [lrange $line 1 end] ratio] }
        }
    }
    dict for {target choice} [dict get $block choices] {
        set unit [expr {[dict exists $block groups $target] ? [dict get $block groups $target unit] : $target}]
        set record [dict get $records $unit]
        dict set design $target [dict create gmid [dict get $record gmid] L [dict get $record L] wf [dict get $record wf]]
    }
    dict for {name device} [dict get $block devices] {
        if {[dict exists $device switch_ron]} {
            dict set design $name [dict create L [dict get $records $name L] wf [dict get $records $name wf]]
        }
    }
    return $design
}

# Cutting one branch a step and moving one choice at the same time is the
# move that the search tries; two choices at once it does not try, so a
# cheaper design found here is a listed miss of the search.
test search-neighbours {no design one branch step lower with one choice moved meets every margin} -constraints committed -body {
    set ota [::dsz::topo::load blocks/dsm_ota/topology.tcl]
    set spec [::dsz::topo::load_spec blocks/dsm_ota/spec.tcl]
    dict set ota conditions [::dsz::topo::conditions $spec]
    set corners {tt ss_cold ss_hot ff_cold ff_hot}
    set ::dsz::engine::sizing_corners $corners
    set ::dsz::engine::memo [dict create]
    set design [committed_design $ota build/dsm_ota/predicted.txt]
    set best [::dsz::engine::score $ota $spec $corners $design]
    set cheaper {}
    set tried 0
    foreach name [dict keys [dict get $ota branches]] {
        set lower [::dsz::engine::step_branch $ota $name $design -1]
        if {$lower eq ""} {
            continue
        }
        foreach variable [::dsz::engine::variables $ota] {
            lassign $variable target key values kind
            if {$kind ne "list"} {
                continue
            }
            foreach value $values {
                set trial $lower
                dict set trial $target $key $value
                incr tried
                set result [::dsz::engine::score $ota $spec $corners $trial]
                if {[dict get $result shortfall] == 0.0} {
                    lappend cheaper "$name down, $target $key $value"
                }
            }
        }
    }
    puts "search-neighbours: committed shortfall [dict get $best shortfall], $tried neighbours, cheaper: $cheaper"
    list [dict get $best shortfall] $cheaper
} -result {0.0 {}}

puts "ID/W inversion against a linear scan"

# Find the VGS of an ID/W by mixing every row and scanning from the bottom
proc scan_vgs {handle l wf vsb vds idw} {
    lassign [::dsz::table::neighbours $handle $l $wf $vsb $vds] curves vsbWeight vdsWeight
    set rows [llength [::dsz::table::info $handle vgs]]
    set offset [expr {[::dsz::table::columnIndex $handle id_w] * $rows}]
    set axis [::dsz::table::info $handle vgs]
    set previous ""
    for {set row 0} {$row < $rows} {incr row} {
        set values {}
        foreach curve $curves {
            lappend values [lindex $curve [expr {$offset + $row}]]
        }
        lassign $values a b c d
        set value [expr {(1 - $vsbWeight) * ((1 - $vdsWeight) * $a + $vdsWeight * $b)
            + $vsbWeight * ((1 - $vdsWeight) * $c + $vdsWeight * $d)}]
        if {$value >= $idw} {
            if {$row == 0} {
                return [lindex $axis 0]
            }
            set low [lindex $axis $row-1]
            return [expr {$low + ($idw - $previous) / ($value - $previous) * ([lindex $axis $row] - $low)}]
        }
        set previous $value
    }
    error "ID/W $idw above the table"
}

test idw-bisection {the bisecting inversion equals a full scan at off-grid VDS and VSB} -body {
    set handle [::dsz::table::open build/tables/tt/nfet_g5v0d10v5.tbl]
    set worst 0.0
    foreach {l wf vsb vds idw} {8 2 0.1 0.5 3e-8 1 1 0.0 1.0 2e-6 0.5 4 0.3 0.05 5e-6 2 2 0.7 2.0 4e-7} {
        set fast [dict get [::dsz::table::vgs_for_idw $handle $l $wf $vsb $vds $idw] vgs]
        set slow [scan_vgs $handle $l $wf $vsb $vds $idw]
        set worst [expr {max($worst, abs($fast - $slow))}]
    }
    expr {$worst < 1e-9}
} -result 1

cleanupTests
