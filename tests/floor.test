# Floors of difference flows and the offset of the stages ahead

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/dsz.tcl

set cases tests/cases/floor
set out build/tests/floor
file delete -force $out
file mkdir $out

proc progress {text} {
    puts "floor.test: $text"
    flush stdout
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Copy a case block under build/tests/floor/NAME with some statements
# changed, and return the blocks folder of the copy. Each change is the
# start of a line and the line that takes its place, or an empty start and
# a line to add at the end.
proc variant {block name changes} {
    set lines [split [string trimright [slurp $::cases/blocks/$block/topology.tcl] \n] \n]
    foreach {start line} $changes {
        if {$start eq ""} {
            lappend lines $line
            continue
        }
        set index [lsearch -glob $lines "$start*"]
        if {$index < 0} {
            error "variant $name: no line of $block starts with '$start'"
        }
        lset lines $index $line
    }
    set folder [file join $::out $name $block]
    file mkdir $folder
    set channel [open $folder/topology.tcl w]
    puts $channel [join $lines \n]
    close $channel
    if {[file exists $::cases/blocks/$block/spec.tcl]} {
        file copy -force $::cases/blocks/$block/spec.tcl $folder/spec.tcl
    }
    return [file join $::out $name]
}

# Prediction at tt of a topology's first choices, with some branch values
proc predict_case {path {values {}}} {
    set block [::dsz::topo::load $path]
    set design [::dsz::engine::start_design $block]
    dict for {branch value} $values {
        dict set design branch:$branch ratio $value
    }
    set block [::dsz::engine::resolve $block $design]
    set sizes [::dsz::engine::size $block $design]
    return [::dsz::engine::predict $block $sizes tt]
}

proc load_error {path} {
    if {![catch {::dsz::topo::load $path} message]} {
        return "no error"
    }
    return $message
}

proc predict_error {path} {
    if {![catch {predict_case $path} message]} {
        return "no error"
    }
    return $message
}

# Run the sizer on the chain block of a blocks folder
proc size_chain {blocks name} {
    set status [catch {exec [info nameofexecutable] sizer/size.tcl chain \
        --blocks $blocks --limits $::cases/limits.toml --out $::out/$name \
        --pending tests/cases/sizer/pending_none.txt 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    puts $output
    return [list $status $output]
}

# A record's value from a predicted.txt
proc recorded {path pattern key} {
    set line [lsearch -inline -regexp [split [slurp $path] \n] $pattern]
    return [dict get [lrange $line 1 end] $key]
}

proc op {state device quantity} {
    return [dict get $state ops $device $quantity]
}

progress "floor statement"

test floor-default {a block without a floor statement keeps a quarter} -body {
    dict get [::dsz::topo::load $cases/blocks/chain/topology.tcl] floor
} -result 0.25

test floor-inside {shares just inside zero and one are read} -body {
    set result {}
    foreach share {0.001 0.999} {
        set blocks [variant lopsided floor_$share [list "" "floor $share"]]
        lappend result [dict get [::dsz::topo::load $blocks/lopsided/topology.tcl] floor]
    }
    set result
} -result {0.001 0.999}

foreach {case message} {
    floor_text {floor_text.tcl:8: floor: share 'quarter' is not a number between 0 and 1}
    floor_zero {floor_zero.tcl:8: floor: share '0' is not a number between 0 and 1}
    floor_one {floor_one.tcl:8: floor: share '1' is not a number between 0 and 1}
    floor_above {floor_above.tcl:8: floor: share '1.001' is not a number between 0 and 1}
    floor_negative {floor_negative.tcl:8: floor: share '-0.25' is not a number between 0 and 1}
    floor_missing {floor_missing.tcl:8: wrong # args*}
    floor_twice {floor_twice.tcl:9: floor given twice, first at *floor_twice.tcl:8}
} {
    test $case "a garbled floor statement stops with its file and line ($case)" -body {
        load_error $cases/$case.tcl
    } -match glob -result "*$message"
}

progress "ahead statement"

test ahead-read {an ahead statement keeps its two sides and formula} -body {
    set ahead [lindex [dict get [::dsz::topo::load $cases/blocks/lopsided/topology.tcl] aheads] 0]
    list [dict get $ahead positive] [dict get $ahead negative] [dict get $ahead formula]
} -result {MP1 MP2 0.01}

foreach {case message} {
    ahead_unknown {ahead_unknown.tcl:15: ahead: unknown device 'MP9'}
    ahead_role {ahead_role.tcl:15: ahead MP1 MK1: MK1 has role sink, not input}
    ahead_same {ahead_same.tcl:15: ahead MP1 MP1: the two sides are one device}
    ahead_twice {ahead_twice.tcl:16: ahead MP3 MP1: MP1 is already in the ahead statement at *ahead_twice.tcl:15}
    ahead_missing {ahead_missing.tcl:15: wrong # args*}
} {
    test $case "a bad ahead statement stops with its file and line ($case)" -body {
        load_error $cases/$case.tcl
    } -match glob -result "*$message"
}

test ahead-formula-garbled {an ahead formula that reads no known figure stops the prediction with its file and line} -body {
    set blocks [variant lopsided ahead_garbled {"ahead " "ahead MP1 MP2 {fig(absent)}"}]
    predict_error $blocks/lopsided/topology.tcl
} -match glob -result {*lopsided/topology.tcl:57: ahead MP1 MP2: figure 'absent' is not defined before its use}

test ahead-condition {an ahead formula that reads a condition which no spec entry gives is refused} -body {
    set blocks [variant lopsided ahead_condition {"ahead " "ahead MP1 MP2 {cond(vnoise)}"}]
    join [::dsz::topo::check_conditions [::dsz::topo::load $blocks/lopsided/topology.tcl] {}] \n
} -match glob -result {*lopsided/topology.tcl:57: ahead MP1 MP2 reads condition vnoise, which no spec entry gives}

test require-reserved {a require named for a device's floor stops the reader} -body {
    set blocks [variant lopsided reserved {"" "require floor_ML1 {id(ML1)} >= {0}"}]
    load_error $blocks/lopsided/topology.tcl
} -match glob -result {*lopsided/topology.tcl:61: require floor_ML1: the name is kept for the floor of ML1}

test chain-sigma-in-figure {a figure cannot read a chain sigma, which follows the figures} -body {
    set blocks [variant lopsided early_chain {"" "figure early {chain_sigma(ML1)}"}]
    predict_error $blocks/lopsided/topology.tcl
} -match glob -result {*lopsided/topology.tcl:61: figure early: chain_sigma(ML1) is known only after the figures, in a require}

progress "difference flows"

set flows [predict_case $cases/blocks/flows/topology.tcl]

test difference-flows {a flow that subtracts a current it reads is a difference flow, and a sum, a constant subtracted or a mirror is not} -body {
    lsort [dict keys [dict get $flows requires]]
} -result {floor_MN4 floor_MN8}

test difference-flows-chain {in the chain only the second-stage loads are difference flows} -body {
    lsort [dict keys [dict get [predict_case $cases/blocks/chain/topology.tcl] requires]]
} -result {floor_ML2M floor_ML2P}

test floor-row {a floor row holds the current less four chain sigma against the default quarter of it} -body {
    lassign [dict get $flows requires floor_MN4] left right
    set amps [op $flows MN4 id]
    puts [format "MN4: id %.5g A, chain sigma %.5g A, left %.5g A, right %.5g A" \
        $amps [op $flows MN4 chain_sigma] $left $right]
    list [near $left [expr {$amps - 4 * [op $flows MN4 chain_sigma]}] 1e-12] \
        [near $right [expr {0.25 * $amps}] 1e-12]
} -result {1 1}

test no-ahead {without an ahead statement every chain sigma equals the current sigma} -body {
    set blocks [variant lopsided no_ahead {"ahead " ""}]
    set state [predict_case $blocks/lopsided/topology.tcl]
    set differ {}
    dict for {name values} [dict get $state ops] {
        if {[dict get $values chain_sigma] != [dict get $values sigma]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

progress "chain sigma by hand"

set forward [predict_case $cases/blocks/lopsided/topology.tcl]
set reversed [predict_case [variant lopsided reversed {"ahead " "ahead MP2 MP1 {0.01}"}]/lopsided/topology.tcl]

test chain-by-hand {each load's chain sigma is its sigma and half its side's gm times the ahead volts, summed as squares} -body {
    set result {}
    foreach {load side} {ML1 MP1 ML2 MP2} {
        set gm [op $forward $side gm]
        set sigma [op $forward $load sigma]
        set hand [expr {sqrt((($gm * 0.01) / 2) ** 2 + $sigma ** 2)}]
        set whole [expr {sqrt(($gm * 0.01) ** 2 + $sigma ** 2)}]
        set predicted [op $forward $load chain_sigma]
        puts [format "%s: gm(%s) %.5g S, sigma %.5g A, chain %.6g A, by hand %.6g A, with gm*v %.6g A" \
            $load $side $gm $sigma $predicted $hand $whole]
        lappend result [near $predicted $hand 1e-9]
    }
    set result
} -result {1 1}

test chain-unequal {the two sides of the lopsided pair have unequal gm} -body {
    set ratio [expr {[op $forward MP1 gm] / [op $forward MP2 gm]}]
    puts [format "gm(MP1) / gm(MP2) = %.4f" $ratio]
    expr {$ratio > 1.5}
} -result 1

test chain-swapped {swapping the two sides of an ahead statement leaves every chain sigma} -body {
    set result {}
    foreach load {ML1 ML2 MP1 MP2} {
        puts [format "%s: chain %.9g A forward, %.9g A swapped" $load \
            [op $forward $load chain_sigma] [op $reversed $load chain_sigma]]
        lappend result [near [op $reversed $load chain_sigma] [op $forward $load chain_sigma] 1e-12]
    }
    set result
} -result {1 1 1 1}

test chain-in-require {a require reads the chain sigma} -body {
    set blocks [variant lopsided chain_read {"" "require chain_read {chain_sigma(ML1)} >= {0}"}]
    set state [predict_case $blocks/lopsided/topology.tcl]
    lassign [dict get $state requires chain_read] left right
    near $left [op $state ML1 chain_sigma] 1e-12
} -result 1

progress "share at its bound"

set chain [predict_case $cases/blocks/chain/topology.tcl {bleed 0.25}]
set amps [op $chain ML2M id]
set balance [expr {($amps - 4 * [op $chain ML2M chain_sigma]) / $amps}]
puts [format "ML2M at bleed 0.25: id %.5g A, chain sigma %.5g A, balancing share %.9f" \
    $amps [op $chain ML2M chain_sigma] $balance]

test chain-figures-ahead {the chain's ahead volts are the first stage's gain times its offset, taken from the figures} -body {
    set volts [expr {[dict get $chain figures gain1] * [dict get $chain figures offset1]}]
    set gm [op $chain MP2M gm]
    set hand [expr {hypot($gm * $volts / 2, [op $chain ML2M sigma])}]
    puts [format "ML2M: ahead %.4g mV, gm(MP2M) %.5g S, sigma %.5g A, chain %.6g A, by hand %.6g A" \
        [expr {$volts * 1e3}] $gm [op $chain ML2M sigma] [op $chain ML2M chain_sigma] $hand]
    near [op $chain ML2M chain_sigma] $hand 1e-9
} -result 1

test share-below {a share a hair below the balance is met} -body {
    set blocks [variant chain share_below [list "" [format "floor %.12g" [expr {$balance * (1 - 1e-6)}]]]]
    set state [predict_case $blocks/chain/topology.tcl {bleed 0.25}]
    lassign [dict get $state requires floor_ML2M] left right
    expr {$left >= $right}
} -result 1

test share-above {a share a hair above the balance is missed} -body {
    set blocks [variant chain share_above [list "" [format "floor %.12g" [expr {$balance * (1 + 1e-6)}]]]]
    set state [predict_case $blocks/chain/topology.tcl {bleed 0.25}]
    lassign [dict get $state requires floor_ML2M] left right
    expr {$left >= $right}
} -result 0

progress "starving chain"

test chain-starves {at the largest bleed the first stage's offset starves the second-stage load} -body {
    set state [predict_case $cases/blocks/chain/topology.tcl {bleed 0.75}]
    lassign [dict get $state requires floor_ML2M] left right
    puts [format "ML2M at bleed 0.75: left %.4g A, right %.4g A" $left $right]
    expr {$left < $right}
} -result 1

test search-refuses {the search passes over the starving bleeds and keeps the least} -body {
    lassign [size_chain $cases/blocks base] status output
    set predicted $out/base/chain/predicted.txt
    list $status [regexp {0 predicted misses} $output] \
        [recorded $predicted {^branch name bleed } ratio] \
        [recorded $predicted {^require corner tt name floor_ML2M } verdict]
} -result {0 1 0.25 met}

test search-starved {with only a starving bleed the sizer stops on the floor} -body {
    set blocks [variant chain starved {"branch bleed " "branch bleed start 0.75 values {0.75}"}]
    lassign [size_chain $blocks starved] status output
    list $status [regexp {miss: require floor_ML2M -?[0-9.e+-]+ < [0-9.e+-]+ at tt} $output] \
        [regexp {stopped by predicted misses of floor_ML2M, floor_ML2P,} $output]
} -result {1 1 1}

test search-loud {a first stage four times worse starves every bleed} -body {
    set blocks [variant chain loud {"ahead " "ahead MP2M MP2P {4 * fig(gain1) * fig(offset1)}"}]
    lassign [size_chain $blocks loud] status output
    list $status [regexp {stopped by predicted misses of floor_ML2M, floor_ML2P,} $output]
} -result {1 1}

test search-small-bleed {the starved chain passes with a smaller bleed} -body {
    set blocks [variant chain small_bleed {"branch bleed " "branch bleed start 0.25 values {0.25}"}]
    lassign [size_chain $blocks small_bleed] status output
    list $status [regexp {0 predicted misses} $output]
} -result {0 1}

test search-quiet {the starved chain passes with a tenth of the first stage's offset} -body {
    set blocks [variant chain quiet {"branch bleed " "branch bleed start 0.75 values {0.75}"
        "ahead " "ahead MP2M MP2P {fig(gain1) * fig(offset1) / 10}"}]
    lassign [size_chain $blocks quiet] status output
    list $status [regexp {0 predicted misses} $output]
} -result {0 1}

cleanupTests
