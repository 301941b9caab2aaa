# Predicted figures of dsm_conveyor against simulation

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/check_common.tcl
source sizer/mismatch.tcl

set built build/dsm_conveyor/predicted.txt
set netlist build/dsm_conveyor/dsm_conveyor.spice
set cases tests/cases/conveyor_predict
set work build/tests/conveyor
file delete -force $work
file mkdir $work
set ::env(OMP_NUM_THREADS) 1

# ratio bounds of predicted over simulated
set rin_bounds {0.6 1.6}
set transfer_bounds {0.5 2.0}
set offset_bounds {0.5 2.0}
set seeds 20

# Read one figure of a predictions file, refusing a missing or garbled one
proc predicted_figure {path corner name} {
    set found {}
    set number 0
    foreach line [split [::dsz::common::slurp $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "figure"} {
            continue
        }
        set pairs [lrange $words 1 end]
        if {[llength $pairs] % 2 || ![dict exists $pairs corner] || ![dict exists $pairs name]} {
            error "$path:$number: figure record is not a list of key value pairs"
        }
        if {[dict get $pairs corner] ne $corner || [dict get $pairs name] ne $name} {
            continue
        }
        if {$found ne ""} {
            error "$path:$number: figure $name given twice at $corner"
        }
        if {![dict exists $pairs value]} {
            error "$path:$number: figure $name has no value"
        }
        set found [dict get $pairs value]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $found]} {
            error "$path:$number: figure $name is not a number: '$found'"
        }
    }
    if {$found eq ""} {
        error "$path: no figure $name at $corner"
    }
    return $found
}

# Judge a prediction by its ratio to the simulated value
proc judge {predicted simulated low high} {
    if {$predicted <= 0 || $simulated <= 0} {
        return fail
    }
    set ratio [expr {double($predicted) / $simulated}]
    expr {$ratio >= $low && $ratio <= $high ? "pass" : "fail"}
}

# Print one comparison and return its verdict
proc compare {what unit predicted simulated bounds {note ""}} {
    set verdict [judge $predicted $simulated {*}$bounds]
    set ratio [expr {$simulated > 0 ? [format %.3f [expr {double($predicted) / $simulated}]] : "none"}]
    puts [format "  %s predicted %.4g %s, simulated %.4g %s%s, ratio %s (bounds %s to %s), %s" \
        $what $predicted $unit $simulated $unit $note $ratio {*}$bounds $verdict]
    flush stdout
    return $verdict
}

# Header lines of the kit at tt
proc kit_header {} {
    global netlist
    list ".lib [::dsz::common::kit_library] tt" ".temp 27" ".param vdd=3.3" \
        ".include [file normalize $netlist]"
}

# Header lines of one mismatch sample at tt, as sign-off writes them
proc sample_header {seed {mismatch 1}} {
    global netlist
    set library [file dirname [::dsz::common::kit_library]]
    set lines [list ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
            models_bjt models_diodes models_resistors models_capacitors} {
        lappend lines ".include $library/continuous/$name.spice"
    }
    foreach name {corners/tt corners/tt/specialized_cells rescap/res_typical__cap_typical
            rescap/res_typical__cap_typical__lin} {
        lappend lines ".include $library/$name.spice"
    }
    lappend lines ".option seed=$seed" ".temp 27" ".param vdd=3.3" ".include [file normalize $netlist]"
    return $lines
}

# Write a run folder: title, header, then the deck without its title
proc write_run {name header deck} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    ::dsz::common::write_spiceinit $folder
    set body [lrange [split [::dsz::common::slurp $deck] \n] 1 end]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat [list "* $name"] $header $body] \n]
    close $channel
    return $folder
}

# Run ngspice once on a written folder and keep its printed figures
proc simulate {name header deck} {
    global runs
    if {[info exists runs($name)]} {
        return $runs($name)
    }
    set folder [write_run $name $header $deck]
    set failed [catch {exec sh -c "cd $folder && ngspice -b run.sp 2>&1"} output]
    if {$failed || [regexp -nocase -line {\merror\M|failed!|aborted|singular} $output]} {
        error "$folder: ngspice failed:\n$output"
    }
    if {![regexp {Compatibility modes selected: hs a} $output]} {
        error "$folder: ngspice did not run in the kit's hsa behaviour"
    }
    set figures {}
    foreach {whole figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $figure $value
    }
    set runs($name) [dict create folder $folder output $output figures $figures]
    return $runs($name)
}

# Return one printed figure of a run, or fail when it is missing
proc printed {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "[dict get $run folder]: no number printed for $name:\n[dict get $run output]"
    }
    return [dict get $figures $name]
}

# Copy the predictions with one line changed by a regsub, or dropped
proc altered_predictions {name pattern replacement} {
    global built work
    set text [regsub -line -all $pattern [::dsz::common::slurp $built] $replacement]
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

puts "predicted figures of dsm_conveyor"

test figure-read {the tt figures of every comparison are read as numbers} -body {
    set found {}
    foreach name {rin_ohm transfer_err_pct offset_na} {
        lappend found [string is double -strict [predicted_figure $built tt $name]]
    }
    set found
} -result {1 1 1}

test figure-missing {a copy without the tt rin_ohm line is refused} -body {
    predicted_figure [altered_predictions no_rin.txt {^figure corner tt name rin_ohm .*\n} {}] tt rin_ohm
} -returnCodes error -match glob -result {*no figure rin_ohm at tt}

test figure-garbled {a copy whose tt transfer error is not a number is refused} -body {
    set path [altered_predictions garbled.txt {^(figure corner tt name transfer_err_pct value) \S+$} {\1 0.08x38}]
    predicted_figure $path tt transfer_err_pct
} -returnCodes error -match glob -result {*transfer_err_pct is not a number: '0.08x38'}

test figure-truncated {a copy whose tt offset line lost its value is refused} -body {
    predicted_figure [altered_predictions truncated.txt {^(figure corner tt name offset_na value) \S+$} {\1}] tt offset_na
} -returnCodes error -match glob -result {*figure record is not a list of key value pairs}

test figure-twice {a copy that gives the tt rin_ohm twice is refused} -body {
    predicted_figure [altered_predictions twice.txt {^(figure corner tt name rin_ohm .*)$} "\\1\n\\1"] tt rin_ohm
} -returnCodes error -match glob -result {*figure rin_ohm given twice at tt}

puts "judging of the ratios"

test judge-rin-ends {the rin bounds pass 0.6 and 1.6 and fail 0.59 and 1.61} -body {
    lmap ratio {0.59 0.6 1.0 1.6 1.61} {judge $ratio 1.0 {*}$rin_bounds}
} -result {fail pass pass pass fail}

test judge-wide-ends {the transfer and offset bounds pass 0.5 and 2 and fail 0.49 and 2.01} -body {
    lmap ratio {0.49 0.5 1.0 2.0 2.01} {judge $ratio 1.0 {*}$offset_bounds}
} -result {fail pass pass pass fail}

test judge-factor-two {a factor of 2 either way fails the rin bounds} -body {
    list [judge 335.0 670.0 {*}$rin_bounds] [judge 670.0 335.0 {*}$rin_bounds]
} -result {fail fail}

test judge-scaled {the ratio, not the difference, is judged} -body {
    list [judge 2.2e-9 1.1e-9 {*}$offset_bounds] [judge 2.2e-9 1.09e-9 {*}$offset_bounds] [judge 590.0 1000.0 {*}$rin_bounds]
} -result {pass fail fail}

test judge-nothing-simulated {a zero or negative value on either side fails} -body {
    list [judge 335.0 0.0 {*}$rin_bounds] [judge 335.0 -391.0 {*}$rin_bounds] [judge 0.0 391.0 {*}$rin_bounds]
} -result {fail fail fail}

puts "sized netlist at tt"

test rin-tt {the predicted input resistance lies within 0.6 to 1.6 of conveyor_rin.sp} -body {
    set simulated [printed [simulate rin [kit_header] benches/conveyor_rin.sp] rin_ohm]
    compare rin ohm [predicted_figure $built tt rin_ohm] $simulated $rin_bounds
} -result pass

test transfer-tt {the predicted transfer error lies within 0.5 to 2 of conveyor_transfer.sp} -body {
    set simulated [printed [simulate transfer [kit_header] benches/conveyor_transfer.sp] transfer_err_pct]
    compare "transfer error" % [predicted_figure $built tt transfer_err_pct] $simulated $transfer_bounds
} -result pass

test offset-deck {with mismatch off the offset deck reads the transfer bench's offset} -body {
    set nominal [printed [simulate offset_nominal [sample_header 1 0] $cases/offset.sp] offset_na]
    set bench [printed [simulate transfer [kit_header] benches/conveyor_transfer.sp] offset_na]
    puts [format "  offset without mismatch %.4g nA, transfer bench %.4g nA" $nominal $bench]
    expr {abs($nominal - $bench) < 0.01}
} -result 1

# Twenty samples give the sigma within about 30% at two sigma of its own
# spread, so the bound is a factor of 2 and not tighter.
test offset-sigma-tt {the predicted offset sigma lies within 0.5 to 2 of 20 mismatch samples} -body {
    set samples {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set value [printed [simulate offset_seed$seed [sample_header $seed] $cases/offset.sp] offset_na]
        puts [format "  seed %d: offset %.3f nA" $seed $value]
        lappend samples $value
    }
    lassign [::dsz::mismatch::statistics $samples] mean sigma
    puts [format "  offset mean %.3f nA" $mean]
    compare "offset sigma" nA [predicted_figure $built tt offset_na] $sigma $offset_bounds " over $seeds seeds"
} -result pass

cleanupTests
