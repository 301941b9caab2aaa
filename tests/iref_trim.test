# I_REF trim bench

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set cases tests/cases/iref_trim
set work build/tests/iref_trim
file delete -force $work
file mkdir $work

# Read one file whole
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the cards of a section of the kit's library, with whole paths
# The section is written out, as signoff writes it, because a .lib card
# makes ngspice read the whole library and adds about 4 s to every run.
proc kit_section {path name} {
    set folder [file dirname $path]
    set cards {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set words [regexp -all -inline {\S+} [string map {\" "" ' ""} $line]]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            set inside [expr {$first eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name}]
            continue
        }
        switch -glob -- $first {
            .endl {
                return $cards
            }
            .lib {
                set cards [concat $cards [kit_section [file join $folder [lindex $words 1]] [lindex $words 2]]]
            }
            .include {
                lappend cards ".include \"[file join $folder [lindex $words 1]]\""
            }
            .* {
                lappend cards $line
            }
        }
    }
    error "$path has no section $name"
}

# Write the run folder of one deck, with the kit at tt
# The folder stands for the project's root. It holds the case's trim rule
# as build/dsm_iref/trim.txt, or none, and $ROOT in the deck names it, as
# signoff names the root of the project.
proc write_run {name deck include temp trim {supply 3.3}} {
    global cases work
    set folder [file normalize [file join $work $name]]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10"
    close $channel
    if {$trim ne ""} {
        file mkdir [file join $folder build dsm_iref]
        file copy [file join $cases $trim] [file join $folder build dsm_iref trim.txt]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [concat [list "* $name"] [kit_section $library tt] [list ".temp $temp" ".param vdd=$supply"]]
    if {$include ne ""} {
        lappend lines ".include \"[file normalize $include]\""
    }
    set body [string map [list {$ROOT} $folder] [slurp $deck]]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat $lines [lrange [split $body \n] 1 end]] \n]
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

# Run the bench on one stand-in case at a temperature and supply
proc run_case {case temp trim {supply 3.3}} {
    global cases
    set rule [expr {$trim eq "" ? "no_trim" : [file rootname $trim]}]
    set name ${case}_[string map {- m} $temp]_$rule
    set folder [write_run $name benches/iref_trim.sp $cases/$case.spice $temp $trim $supply]
    set run [run_folder $folder]
    set shown {}
    dict for {name value} [dict get $run figures] {
        if {$name in {balance_pct untrimmed_pct code}} {
            lappend shown "$name $value"
        }
    }
    if {[llength $shown] == 0} {
        set shown [list "no figures"]
    }
    puts "  $case at $temp C, $supply V, $rule: [join $shown {, }]"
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

# Return the three figures of a run, the code first
proc figures {run} {
    list [figure $run code] [figure $run balance_pct] [figure $run untrimmed_pct]
}

# Say whether a run printed none of the bench's figures
proc printed_none {run} {
    foreach name {balance_pct untrimmed_pct code} {
        if {[dict exists [dict get $run figures] $name]} {
            return 0
        }
    }
    return 1
}

# Return the temperatures of the analyses of a run, in order
proc temperatures {run} {
    set found {}
    foreach {whole value} [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} [dict get $run output]] {
        lappend found [expr {double($value)}]
    }
    return $found
}

# Return the currents that the bench echoes for a phase
proc phase_line {run phase} {
    if {![regexp -line "^phase $phase at (.*)$" [dict get $run output] -> line]} {
        error "no line of phase $phase"
    }
    return $line
}

# Compare a value with its expectation
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

puts "kit section of the runs"

test kit-section-missing {a section that the kit's library lacks fails} -body {
    kit_section [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] nokit
} -returnCodes error -match glob -result {*has no section nokit}

puts "hand values on stand-ins"

# I_REF+ is 300 nA and I_REF- 297.3 nA at code 8 and 27 C, an error of 0.9 %
# or 2.25 steps of 0.4 %, so the code is 10 and I_REF- 0.999 of the reference.
# At 125 C I_REF+ is scaled by 1 + 50e-6 * 98 and I_REF- by 1 - 50e-6 * 98,
# which gives 100 * (1.0049 - 0.991 * 0.9951) untrimmed and
# 100 * (1.0049 - 0.999 * 0.9951) after the trim.
test hand-hot {a stand-in 0.9 % out gets code 10, and its figures at 125 C equal the hand values} -body {
    lassign [figures [run_case centred 125 trim_step_0p4.txt]] code balance untrimmed
    list $code [near $balance 1.07951 1e-4] [near $untrimmed 1.87559 1e-4]
} -result {10 1 1}

# At -40 C the factors are 1 - 50e-6 * 67 and 1 + 50e-6 * 67.
test hand-cold {the same stand-in at -40 C keeps code 10 and gives the hand values} -body {
    lassign [figures [run_case centred -40 trim_step_0p4.txt]] code balance untrimmed
    list $code [near $balance 0.569665 1e-4] [near $untrimmed 0.233015 1e-4]
} -result {10 1 1}

# At 3.3 V the stand-in is 0.4 % out, one step, and at 3.0 V I_REF+ falls
# by 0.3 %. A code taken at 3.0 V would stay at 8.
test typical-supply {the code is taken at 3.3 V when the corner's supply is 3.0 V} -body {
    lassign [figures [run_case supply 27 trim_step_0p4.txt 3.0]] code balance untrimmed
    list $code [near $balance 0.3 1e-4] [near $untrimmed 0.1 1e-4]
} -result {9 1 1}

puts "rounding edges at half a step"

test edge-plus-below {0.49 steps with I_REF- short keeps code 8} -body {
    lassign [figures [run_case edge_plus_below 27 trim_step_0p4.txt]] code balance untrimmed
    list $code [near $balance 0.196 1e-4] [near $untrimmed 0.196 1e-4]
} -result {8 1 1}

test edge-plus-past {0.51 steps with I_REF- short gives code 9} -body {
    lassign [figures [run_case edge_plus_past 27 trim_step_0p4.txt]] code balance untrimmed
    list $code [near $balance 0.196 1e-4] [near $untrimmed 0.204 1e-4]
} -result {9 1 1}

test edge-minus-below {0.49 steps with I_REF- long keeps code 8} -body {
    lassign [figures [run_case edge_minus_below 27 trim_step_0p4.txt]] code balance untrimmed
    list $code [near $balance 0.196 1e-4] [near $untrimmed -0.196 1e-4]
} -result {8 1 1}

test edge-minus-past {0.51 steps with I_REF- long gives code 7} -body {
    lassign [figures [run_case edge_minus_past 27 trim_step_0p4.txt]] code balance untrimmed
    list $code [near $balance 0.196 1e-4] [near $untrimmed -0.204 1e-4]
} -result {7 1 1}

puts "clamping at codes 0 and 15"

test clamp-high-inside {7.4 steps give code 15 and a residue of 0.4 steps} -body {
    lassign [figures [run_case clamp_high_inside 27 trim_step_0p4.txt]] code balance untrimmed
    list $code [near $balance 0.16 1e-4] [near $untrimmed 2.96 1e-4]
} -result {15 1 1}

test clamp-high-past {7.6 steps round to code 16, which is clamped to 15} -body {
    lassign [figures [run_case clamp_high_past 27 trim_step_0p4.txt]] code balance untrimmed
    list $code [near $balance 0.24 1e-4] [near $untrimmed 3.04 1e-4]
} -result {15 1 1}

test clamp-low-inside {-8.4 steps give code 0 and a residue of 0.4 steps} -body {
    lassign [figures [run_case clamp_low_inside 27 trim_step_0p4.txt]] code balance untrimmed
    list $code [near $balance 0.16 1e-4] [near $untrimmed -3.36 1e-4]
} -result {0 1 1}

test clamp-low-past {-8.6 steps round to code -1, which is clamped to 0} -body {
    lassign [figures [run_case clamp_low_past 27 trim_step_0p4.txt]] code balance untrimmed
    list $code [near $balance 0.24 1e-4] [near $untrimmed -3.44 1e-4]
} -result {0 1 1}

puts "temperature switch inside one run"

# Run the switch deck at a temperature and return its printed readings
proc switch_readings {temp} {
    global cases
    set folder [write_run switch_[string map {- m} $temp] $cases/temperature_switch.sp "" $temp ""]
    set run [run_folder $folder]
    if {[dict get $run errored]} {
        error "the switch deck reported an error:\n[dict get $run output]"
    }
    set readings [dict get $run figures]
    puts "  switch deck at $temp C: [join [lmap name {corner_gate typical_gate back_gate return_error} {dict get $readings $name}] {, }]"
    list [temperatures $run] $readings
}

lassign [switch_readings 125] switch_temperatures switch_hot
lassign [switch_readings 27] unused switch_room

test switch-order {the switch deck analyses at 125 C, 27 C and 125 C again} -body {
    set switch_temperatures
} -result {125.0 27.0 125.0}

test switch-takes-effect {a kit device read after the switch equals a run at 27 C and differs from 125 C by over 50 mV} -body {
    list [expr {[dict get $switch_hot typical_gate] == [dict get $switch_room corner_gate]}] \
        [expr {[dict get $switch_hot typical_gate] - [dict get $switch_hot corner_gate] > 0.05}]
} -result {1 1}

test switch-returns {the kit device read after the return equals the first reading exactly} -body {
    list [expr {[dict get $switch_hot back_gate] == [dict get $switch_hot corner_gate]}] \
        [dict get $switch_hot return_error]
} -result {1 0.0000000000e+00}

# The stand-in's I_REF+ moves with a kit device's gate voltage, which sits
# within 0.1 mV of 0.865 V at 27 C, so the code stays 8, and phases 0 and 2
# read the same circuit at the same temperature.
set kit_hot [run_case kit_device 125 trim_step_0p4.txt]
set kit_room [run_case kit_device 27 trim_step_0p4.txt]

test switch-bench-order {the bench analyses at the corner, at 27 C and at the corner again} -body {
    temperatures $kit_hot
} -result {125.0 27.0 125.0}

test switch-bench-typical {the bench's phase at 27 C reads what a run at 27 C reads} -body {
    expr {[phase_line $kit_hot 1] eq [phase_line $kit_room 0]}
} -result 1

test switch-bench-returns {at code 8 the balance after the return equals the untrimmed error before it} -body {
    lassign [figures $kit_hot] code balance untrimmed
    list $code [expr {$balance == abs($untrimmed)}] [expr {[phase_line $kit_hot 2] eq [phase_line $kit_hot 0]}] \
        [expr {abs($untrimmed - [figure $kit_room untrimmed_pct]) > 0.5}]
} -result {8 1 1 1}

puts "trim rule from trim.txt"

test trim-missing {a root without build/dsm_iref/trim.txt fails and prints no figure} -body {
    set run [run_case centred 27 ""]
    list [dict get $run errored] [printed_none $run]
} -result {1 1}

test trim-step-word {a step that is a word fails and prints no figure} -body {
    set run [run_case centred 27 trim_step_word.txt]
    list [dict get $run errored] [printed_none $run]
} -result {1 1}

test trim-no-step {a rule without its step fails and prints no figure} -body {
    set run [run_case centred 27 trim_no_step.txt]
    list [dict get $run errored] [printed_none $run]
} -result {1 1}

test trim-step-zero {a step of zero prints no figure} -body {
    set run [run_case centred 27 trim_step_zero.txt]
    list [printed_none $run] [regexp {no positive step} [dict get $run output]]
} -result {1 1}

test trim-nominal-past {a nominal code of 16 prints no figure} -body {
    set run [run_case centred 27 trim_nominal_past.txt]
    list [printed_none $run] [regexp {nominal code from 0 to 15} [dict get $run output]]
} -result {1 1}

test trim-nominal-fraction {a nominal code of 7.5 prints no figure} -body {
    set run [run_case centred 27 trim_nominal_fraction.txt]
    list [printed_none $run] [regexp {nominal code from 0 to 15} [dict get $run output]]
} -result {1 1}

puts "failed operating points"

test op-vcm {a stand-in whose op fails whenever I_REF+ is steered into vcm prints no figure} -body {
    set run [run_case vcm_op_fails 27 trim_step_0p4.txt]
    list [dict get $run errored] [printed_none $run] [regexp {0 of 3 operating points} [dict get $run output]]
} -result {1 1 1}

test op-trimmed {a stand-in whose ops fail only at the applied code prints no figure from the phases before} -body {
    set run [run_case trimmed_op_fails 27 trim_step_0p4.txt]
    list [dict get $run errored] [printed_none $run] [regexp {2 of 3 operating points} [dict get $run output]] \
        [regexp -line {^error at 27 C: .* code 9$} [dict get $run output]]
} -result {1 1 1 1}

puts "rows and the built trim rule"

test rows-read-figures {the locked rows read balance_pct and untrimmed_pct of iref_trim} -body {
    set limits [slurp signoff/channel.limits.toml]
    list [regexp {figure = "iref_trim.balance_pct"} $limits] [regexp {figure = "iref_trim.untrimmed_pct"} $limits]
} -result {1 1}

test trim-built {build/dsm_iref/trim.txt holds comments and the one rule line the bench reads} -body {
    set rules {}
    foreach line [split [slurp build/dsm_iref/trim.txt] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.param trim_step_pct = (\S+) trim_nominal = (\S+)$} $line -> step nominal]} {
            error "not a comment or the rule: $line"
        }
        if {![string is double -strict $step] || $step <= 0 || $nominal ne "8"} {
            error "not a positive step and the nominal code 8: $line"
        }
        lappend rules $line
    }
    llength $rules
} -result 1

cleanupTests
