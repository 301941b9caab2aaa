# Comparator balance and trip point benches

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set cases tests/cases/balance
set work build/tests/balance
file delete -force $work
file mkdir $work

# Read one file whole
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read L, W, nf and m of the loads from a netlist
proc load_sizes {path} {
    set sizes {}
    foreach line [split [slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        if {![regexp {^XML[123][MP]$} $name]} {
            continue
        }
        set size {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
                dict set size [string tolower $key] $value
            }
        }
        foreach key {l w nf m} {
            if {![dict exists $size $key] || ![string is double -strict [dict get $size $key]]} {
                error "$path: $name has no number for $key"
            }
        }
        dict set sizes [string range $name 1 end] [dict filter $size key l w nf m]
    }
    foreach device {ML1M ML1P ML2M ML2P ML3M ML3P} {
        if {![dict exists $sizes $device]} {
            error "$path: no instance X$device"
        }
    }
    return $sizes
}

# Read the .param values of a deck
proc deck_params {path} {
    set params {}
    foreach line [split [slurp $path] \n] {
        if {![regexp -nocase {^\.param\s} $line]} {
            continue
        }
        foreach {whole name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set params $name $value
        }
    }
    return $params
}

# List where the deck's replicas differ from the loads of a netlist
# Both sides of a stage must have the same size, because one set of
# parameters sizes both replicas.
proc replica_differences {deck netlist} {
    set params [deck_params $deck]
    set sizes [load_sizes $netlist]
    set differences {}
    foreach stage {1 2 3} {
        foreach key {l w nf m} {
            set name load${stage}_$key
            if {![dict exists $params $name] || ![string is double -strict [dict get $params $name]]} {
                error "$deck: no number for $name"
            }
            foreach side {M P} {
                set drawn [dict get $sizes ML$stage$side $key]
                if {abs([dict get $params $name] - $drawn) > 1e-9} {
                    lappend differences "$name [dict get $params $name], ML$stage$side $drawn"
                }
            }
        }
    }
    return $differences
}

# Write the run folder of one deck, with the kit at tt
# The stand-in's loads take the balance bench's replica sizes, so that each
# replica reads a copy of its own load, and a resized netlist fails only the
# replica size test.
proc write_run {name deck include} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10"
    close $channel
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* $name" ".lib \"$library\" tt" ".temp 27" ".param vdd=3.3"]
    set params [deck_params benches/comparator_balance.sp]
    foreach stage {1 2 3} {
        foreach key {l w nf m} {
            lappend lines ".param stand_load${stage}_$key=[dict get $params load${stage}_$key]"
        }
    }
    lappend lines ".include \"[file normalize $include]\""
    set body [split [slurp $deck] \n]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat $lines [lrange $body 1 end]] \n]
    close $channel
    return $folder
}

# Run ngspice in a folder and collect the printed figures
proc run_folder {folder} {
    set failed [catch {exec sh -c "cd $folder && ngspice -b run.sp 2>&1"} output]
    set figures {}
    foreach {whole name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    set errored [expr {$failed || [regexp -line {^Error} $output]}]
    return [dict create output $output figures $figures errored $errored]
}

# Run a bench on one stand-in case
proc run_case {bench case} {
    global cases
    set folder [write_run ${bench}_$case benches/$bench.sp $cases/$case.spice]
    set run [run_folder $folder]
    set figures [dict get $run figures]
    set shown {}
    dict for {name value} $figures {
        if {[regexp {^(offset_mv|alive_share\d?|decide_\w+|idd_ua)$} $name]} {
            lappend shown "$name $value"
        }
    }
    if {[llength $shown] == 0} {
        set shown [list "no figures"]
    }
    puts "  $bench, $case: [join $shown {, }]"
    return $run
}

# Return a printed figure, or fail when it is missing or not a number
proc figure {run name} {
    set figures [dict get $run figures]
    if {[dict get $run errored]} {
        error "the run reported an error:\n[dict get $run output]"
    }
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "no number printed for $name:\n[dict get $run output]"
    }
    return [dict get $figures $name]
}

# Say whether a run printed none of the listed figures
proc printed_none {run names} {
    foreach name $names {
        if {[dict exists [dict get $run figures] $name]} {
            return 0
        }
    }
    return 1
}

# Read the side currents in uA that the balance bench echoes for a stage
proc side_currents {run stage} {
    if {![regexp -line "^stage $stage: m side (\\S+) uA, p side (\\S+) uA$" [dict get $run output] -> m p]} {
        error "no side currents of stage $stage"
    }
    return [list $m $p]
}

# Compare a value with its expectation
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set balance_figures {offset_mv alive_share1 alive_share2 alive_share3 alive_share}
set trip_figures {offset_mv decide_pos_ns decide_neg_ns idd_ua}

puts "replica sizes against the loads"

test replica-sizes {the balance bench's replicas have the committed loads' L, W, nf and m} -body {
    replica_differences benches/comparator_balance.sp netlist/dsm_comparator.spice
} -result {}

test replica-sizes-resized {a resized load is reported against the replicas} -body {
    set differences [replica_differences benches/comparator_balance.sp $cases/resized.spice]
    list [llength [lsearch -all -glob $differences {load2_l *, ML2M 7}]] \
        [llength [lsearch -all -glob $differences {load2_l *, ML2P 7}]]
} -result {1 1}

test replica-sizes-missing {a netlist without a load instance fails} -body {
    replica_differences benches/comparator_balance.sp $cases/missing_load.spice
} -returnCodes error -match glob -result {*no instance XML3M}

test replica-sizes-garbled {a load whose width is not a number fails} -body {
    load_sizes $cases/garbled.spice
} -returnCodes error -match glob -result {*ML2P has no number for w}

puts "balance bench on stand-ins"

test offset-plus {a stand-in offset of +5 mV is found within 0.1 mV} -body {
    near [figure [run_case comparator_balance offset_plus] offset_mv] 5.0 0.1
} -result 1

test offset-minus {a stand-in offset of -5 mV is found within 0.1 mV} -body {
    near [figure [run_case comparator_balance offset_minus] offset_mv] -5.0 0.1
} -result 1

# Side currents of 1 uA and 3 uA against the deck's 1.5 uA nominal of the
# first stage make a share of 0.667, and 0.8 uA against the second stage's
# 1 uA one of 0.8.
set first_m [run_case comparator_balance first_m_starved]
set nominals [deck_params benches/comparator_balance.sp]

test share-hand {side currents of 1 uA and 3 uA give a share of 0.667, and 0.8 uA and 1.2 uA one of 0.8} -body {
    lassign [side_currents $first_m 1] m p
    list [near $m 1.0 0.002] [near $p 3.0 0.006] [dict get $nominals nominal1] [dict get $nominals nominal2] \
        [near [figure $first_m alive_share1] [expr {1.0 / 1.5}] 0.002] [near [figure $first_m alive_share2] 0.8 0.002]
} -result {1 1 1.5u 1u 1 1}

test share-nominal {the deck's nominals are the designed load currents of predicted.txt} -body {
    set found {}
    foreach line [split [slurp build/dsm_comparator/predicted.txt] \n] {
        if {[regexp {^size device (ML[123])M .* id (\S+) } $line -> device amps]} {
            dict set found $device $amps
        }
    }
    set differences {}
    foreach stage {1 2 3} {
        set deck [string map {u e-6} [dict get $nominals nominal$stage]]
        if {![dict exists $found ML$stage] || abs($deck / [dict get $found ML$stage] - 1.0) > 1e-6} {
            lappend differences "nominal$stage"
        }
    }
    set differences
} -result {}

test share-both-sides {a first stage that starves both sides alike is caught against its nominal} -body {
    set run [run_case comparator_balance both_starved]
    list [near [figure $run alive_share1] 0.4 0.002] [expr {[figure $run alive_share] == [figure $run alive_share1]}]
} -result {1 1}

test share-first-m {a first stage starved on its m side is the least} -body {
    expr {[figure $first_m alive_share] == [figure $first_m alive_share1]}
} -result 1

test share-first-p {a first stage starved on its p side gives the same share as on its m side} -body {
    set run [run_case comparator_balance first_p_starved]
    list [near [figure $run alive_share] [figure $first_m alive_share] 1e-4] \
        [expr {[figure $run alive_share] == [figure $run alive_share1]}]
} -result {1 1}

test share-second-p {a second stage starved on its p side is the least} -body {
    set run [run_case comparator_balance second_p_starved]
    list [near [figure $run alive_share] 0.5 0.002] [near [figure $run alive_share1] [expr {1.4 / 1.5}] 0.002] \
        [expr {[figure $run alive_share] == [figure $run alive_share2]}]
} -result {1 1 1}

test share-second-m {a second stage starved on its m side gives the same share as on its p side} -body {
    set run [run_case comparator_balance second_m_starved]
    list [near [figure $run alive_share] 0.5 0.002] [expr {[figure $run alive_share] == [figure $run alive_share2]}]
} -result {1 1}

test range-inside {an offset of 195 mV, inside the 200 mV range, is found} -body {
    near [figure [run_case comparator_balance range_inside] offset_mv] 195.0 0.1
} -result 1

test range-past {an offset of 205 mV, past the 200 mV range, prints no figure} -body {
    set run [run_case comparator_balance range_past]
    list [printed_none $run $balance_figures] [regexp {servo ended beyond 200 mV} [dict get $run output]]
} -result {1 1}

test dead {a stand-in that cannot balance prints no figure} -body {
    set run [run_case comparator_balance dead]
    list [printed_none $run $balance_figures] [regexp {servo ended beyond} [dict get $run output]]
} -result {1 1}

test gain-inside {a chain gain of 11, above the least of 10, prints the offset} -body {
    near [figure [run_case comparator_balance gain_inside] offset_mv] 5.0 0.1
} -result 1

test gain-past {a chain gain of 9, below the least of 10, prints no figure} -body {
    set run [run_case comparator_balance gain_past]
    list [printed_none $run $balance_figures] [regexp {chain gain at the balance is below 10} [dict get $run output]]
} -result {1 1}

test polarity-reversed {a chain whose o3p falls as out rises prints no figure} -body {
    set run [run_case comparator_balance polarity_reversed]
    list [printed_none $run $balance_figures] [regexp {chain gain at the balance is below 10} [dict get $run output]]
} -result {1 1}

test missing-node {a stand-in without the stage node o2p fails the run and prints no figure} -body {
    set run [run_case comparator_balance missing_node]
    list [dict get $run errored] [printed_none $run $balance_figures]
} -result {1 1}

puts "balance bench against a swept input on the committed schematic at tt"

# Sweep the decision input and find where o3p crosses o3m
proc swept_offset {} {
    global cases work
    set folder [write_run sweep $cases/sweep.sp build/dsm_comparator/dsm_comparator.spice]
    set run [run_folder $folder]
    if {[dict get $run errored] || ![dict exists [dict get $run figures] swept_mv]} {
        error "the sweep found no crossing:\n[dict get $run output]"
    }
    return [dict get $run figures swept_mv]
}

test schematic-sweep {the balance offset of the committed schematic lies within 0.2 mV of a swept crossing} -body {
    set folder [write_run schematic benches/comparator_balance.sp build/dsm_comparator/dsm_comparator.spice]
    set balanced [figure [run_folder $folder] offset_mv]
    set swept [swept_offset]
    puts [format "  balance %.4f mV, sweep %.4f mV" $balanced $swept]
    near $balanced $swept 0.2
} -result 1

puts "trip point bench on stand-ins"

# The stand-in's 10 ns delay network crosses vdd/2 after 10 ns times ln(2),
# and its supply current is its five 2, 2, 1, 1 and 1 uA sources and the
# bench's 0.5 uA bias.
set trip_plus [run_case comparator_trip offset_plus]

test trip-plus {the trip point of a +5 mV stand-in is found and both decisions go the right way} -body {
    list [near [figure $trip_plus offset_mv] 5.0 0.1] [near [figure $trip_plus decide_pos_ns] 6.931 0.1] \
        [near [figure $trip_plus decide_neg_ns] 6.931 0.1]
} -result {1 1 1}

test trip-idd {the supply current is that of the stand-in's sources and the bias} -body {
    near [figure $trip_plus idd_ua] 7.5 0.01
} -result 1

test trip-minus {the trip point of a -5 mV stand-in is found and both decisions go the right way} -body {
    set run [run_case comparator_trip offset_minus]
    list [near [figure $run offset_mv] -5.0 0.1] [near [figure $run decide_pos_ns] 6.931 0.1] \
        [near [figure $run decide_neg_ns] 6.931 0.1]
} -result {1 1 1}

test trip-wrong-way {a stand-in that decides the wrong way prints no decision time} -body {
    set run [run_case comparator_trip inverted]
    list [printed_none $run {decide_pos_ns decide_neg_ns}] [regexp {decision times not printed} [dict get $run output]]
} -result {1 1}

test trip-dead {a stand-in that cannot balance prints no figure} -body {
    set run [run_case comparator_trip dead]
    list [printed_none $run $trip_figures] [regexp {servo ended beyond} [dict get $run output]]
} -result {1 1}

test trip-gain-past {a chain gain of 9 prints no figure} -body {
    set run [run_case comparator_trip gain_past]
    printed_none $run $trip_figures
} -result 1

cleanupTests
