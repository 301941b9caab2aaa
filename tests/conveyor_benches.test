# Conveyor input resistance, transfer and loop benches

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set cases tests/cases/conveyor
set work build/tests/conveyor_benches
file delete -force $work
file mkdir $work

set pi [expr {acos(-1)}]

# Read one file whole
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Convert a SPICE number with its scale suffix
proc spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "$text is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Read the .param values of a case as numbers
proc case_params {path} {
    set params {}
    foreach line [split [slurp $path] \n] {
        if {![regexp -nocase {^\.param\s} $line]} {
            continue
        }
        foreach {whole name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set params $name [spice_number $value]
        }
    }
    return $params
}

# Read the value of one element of a deck
proc element_value {deck name} {
    foreach line [split [slurp $deck] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} {
            return [spice_number [lindex $words 3]]
        }
    }
    error "$deck has no element $name"
}

# Write the run folder of one deck with a stand-in
# The header gives vdd and the temperature of tt as signoff does, without
# the kit, because the stand-ins hold ideal elements only.
proc write_run {name deck include} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10"
    close $channel
    set lines [list "* $name" ".param vdd=3.3" ".temp 27" ".include \"[file normalize $include]\""]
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
    set errored [expr {$failed || [regexp -line {^\s*(Error|ERROR|Fatal)\M|simulation\(s\) aborted} $output]}]
    return [dict create output $output figures $figures errored $errored]
}

# Run a bench on one stand-in case
proc run_case {bench case} {
    global cases
    set folder [write_run ${bench}_$case benches/$bench.sp $cases/$case.spice]
    set run [run_folder $folder]
    set shown {}
    dict for {name value} [dict get $run figures] {
        if {![string match err_* $name]} {
            lappend shown "$name $value"
        }
    }
    if {[llength $shown] == 0} {
        set shown [list "no figures"]
    }
    if {[dict get $run errored]} {
        lappend shown "ngspice failed"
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

# Compare a value with its expectation
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# List the figures that differ from their expectations
proc differences {run expected tolerance} {
    set found {}
    dict for {name value} $expected {
        set printed [figure $run $name]
        if {![near $printed $value $tolerance]} {
            lappend found "$name $printed, expected $value"
        }
    }
    return $found
}

# Return the expected figures of a transfer stand-in
# iout = iin + offset, with the gain error of each sign added, so the
# offset is taken out of every point's error.
proc transfer_expected {case} {
    global cases
    set params [case_params $cases/$case.spice]
    set positive [expr {[dict get $params stand_gain_positive] * 100.0}]
    set negative [expr {[dict get $params stand_gain_negative] * 100.0}]
    set expected [dict create offset_na [expr {[dict get $params stand_offset] * 1e9}] \
        idd_ua [expr {0.5 + ([dict get $params stand_quiescent] + [dict get $params stand_offset]) * 1e6}] \
        transfer_err_pct [expr {max(abs($positive), abs($negative))}]]
    foreach level {30 100 300} {
        dict set expected err_p${level}_pct $positive
        dict set expected err_m${level}_pct $negative
    }
    return $expected
}

# Return the crossing and the margin of a two-pole loop
# |L| = 1 is a quadratic in the square of the frequency.
proc two_pole_margin {gain first second} {
    global pi
    set a [expr {$first * $first}]
    set b [expr {$second * $second}]
    set sum [expr {1.0 / $a + 1.0 / $b}]
    set square [expr {(-$sum + sqrt($sum * $sum - 4.0 * (1.0 - $gain * $gain) / ($a * $b))) * $a * $b / 2.0}]
    set crossing [expr {sqrt($square)}]
    set margin [expr {180.0 - (atan($crossing / $first) + atan($crossing / $second)) * 180.0 / $pi}]
    return [list $crossing $margin]
}

# Multiply, divide and add complex numbers held as {real imaginary}
proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# Return the share of the follower's voltage that reaches iin
# The stand-in drives iin through stand_rout, against stand_cnode and, in
# the electrode case, R_S in series with C_WE parallel to R_CT.
proc node_share {params electrode frequency} {
    global pi
    set omega [expr {2.0 * $pi * $frequency}]
    set admittance [list 0.0 [expr {$omega * [dict get $params stand_cnode]}]]
    if {$electrode} {
        set interface [complex_divide {4.4e6 0.0} [list 1.0 [expr {$omega * 4.4e6 * 400e-12}]]]
        set impedance [complex_add {10e3 0.0} $interface]
        set admittance [complex_add $admittance [complex_divide {1.0 0.0} $impedance]]
    }
    set load [complex_multiply [list [dict get $params stand_rout] 0.0] $admittance]
    complex_divide {1.0 0.0} [complex_add {1.0 0.0} $load]
}

# Return the loop gain's magnitude and phase in degrees at one frequency
# The phase is the sum of the factors' own angles, each within 90 deg, so
# it needs no unwrapping.
proc loop_point {params electrode frequency} {
    global pi
    set share [node_share $params $electrode $frequency]
    set magnitude [expr {[dict get $params stand_gain] * hypot([lindex $share 0], [lindex $share 1])}]
    set phase [expr {atan2([lindex $share 1], [lindex $share 0])}]
    foreach pole {stand_p1 stand_p2} {
        set ratio [expr {$frequency / [dict get $params $pole]}]
        set magnitude [expr {$magnitude / hypot(1.0, $ratio)}]
        set phase [expr {$phase - atan($ratio)}]
    }
    return [list $magnitude [expr {$phase * 180.0 / $pi}]]
}

# Return the first crossing of |L| through 1 and its margin
proc loop_margin {params electrode} {
    set step [expr {pow(10.0, 0.005)}]
    set low 1.0
    set high [expr {$low * $step}]
    while {[lindex [loop_point $params $electrode $high] 0] > 1.0} {
        set low $high
        set high [expr {$high * $step}]
    }
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [loop_point $params $electrode $middle] 0] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low [expr {180.0 + [lindex [loop_point $params $electrode $low] 1]}]]
}

set pm_figures {pm_deg pm_electrode_deg pm_open_deg ugf_electrode_khz ugf_open_khz}
set bench_figures [dict create \
    conveyor_rin {rin_ohm rin_100hz_ohm rin_10khz_ohm} \
    conveyor_transfer {offset_na transfer_err_pct idd_ua err_p30_pct err_m300_pct} \
    conveyor_pm [concat $pm_figures dc_loop_db]]

puts "decks"

test decks-bare {the decks hold no models, cells, temperature or seed of their own} -body {
    set found {}
    foreach bench [dict keys $bench_figures] {
        foreach line [split [slurp benches/$bench.sp] \n] {
            if {[regexp -nocase {^\s*\.(lib|include|inc|subckt|temp|model|option)} $line]} {
                lappend found "$bench: $line"
            }
        }
    }
    set found
} -result {}

test decks-electrode {the loop bench's electrode is 10 kohm in series with 400 pF parallel to 4.4 Mohm} -body {
    list [near [element_value benches/conveyor_pm.sp Rs] 10e3 1e-6] [near [element_value benches/conveyor_pm.sp Cwe] 400e-12 1e-18] \
        [near [element_value benches/conveyor_pm.sp Rct] 4.4e6 1e-6]
} -result {1 1 1}

puts "input resistance bench on stand-ins"

test rin-700 {a stand-in held through 700 ohm reads 700 ohm within 1%} -body {
    near [figure [run_case conveyor_rin rin_700] rin_ohm] 700.0 7.0
} -result 1

test rin-past {a stand-in held through 1.2 kohm, past the 1 kohm limit, reads 1.2 kohm within 1%} -body {
    near [figure [run_case conveyor_rin rin_1200] rin_ohm] 1200.0 12.0
} -result 1

test rin-frequency {an inductive input is read at exactly 100 Hz, 1 kHz and 10 kHz} -body {
    set params [case_params $cases/rin_rising.spice]
    set run [run_case conveyor_rin rin_rising]
    set found {}
    foreach {name frequency} {rin_100hz_ohm 100.0 rin_ohm 1e3 rin_10khz_ohm 1e4} {
        set expected [expr {hypot([dict get $params stand_rin], 2.0 * $pi * $frequency * [dict get $params stand_inductance])}]
        if {![near [figure $run $name] $expected [expr {0.01 * $expected}]]} {
            lappend found "$name [figure $run $name], expected $expected"
        }
    }
    set found
} -result {}

puts "transfer bench on stand-ins"

test transfer-high {a gain error of +0.3% reads +0.3% at every point, with the 2 nA offset apart} -body {
    differences [run_case conveyor_transfer transfer_high] [transfer_expected transfer_high] 1e-3
} -result {}

test transfer-low {a gain error of -0.6%, past the 0.5% limit, reads -0.6% at every point and 0.6% in all} -body {
    differences [run_case conveyor_transfer transfer_low] [transfer_expected transfer_low] 1e-3
} -result {}

test transfer-worst-negative {an error largest at the negative points is the one reported} -body {
    set run [run_case conveyor_transfer transfer_worst_negative]
    list [differences $run [transfer_expected transfer_worst_negative] 1e-3] [near [figure $run transfer_err_pct] 0.4 1e-3] \
        [near [figure $run err_m300_pct] -0.4 1e-3]
} -result {{} 1 1}

test transfer-worst-positive {an error largest at the positive points is the one reported} -body {
    set run [run_case conveyor_transfer transfer_worst_positive]
    list [differences $run [transfer_expected transfer_worst_positive] 1e-3] [near [figure $run transfer_err_pct] 0.45 1e-3] \
        [near [figure $run err_p300_pct] 0.45 1e-3]
} -result {{} 1 1}

test transfer-unsolved {a stand-in without an operating point at 300 nA prints no transfer error} -body {
    set run [run_case conveyor_transfer saturated]
    list [dict get $run errored] [printed_none $run {transfer_err_pct err_p300_pct err_m300_pct}] \
        [near [dict get $run figures offset_na] 0.0 1e-6] [near [dict get $run figures err_p100_pct] 0.0 1e-6] \
        [regexp {transfer error not printed} [dict get $run output]]
} -result {1 1 1 1 1}

puts "loop bench on stand-ins"

# The stiff stand-ins drive iin through 1 ohm, so the electrode leaves
# both cases at the two-pole margin.
proc stiff_differences {case} {
    global cases
    set params [case_params $cases/$case.spice]
    lassign [two_pole_margin [dict get $params stand_gain] [dict get $params stand_p1] [dict get $params stand_p2]] crossing margin
    set run [run_case conveyor_pm $case]
    puts [format "  two poles: crossing %.2f kHz, margin %.2f deg" [expr {$crossing / 1e3}] $margin]
    set found [differences $run [dict create pm_deg $margin pm_electrode_deg $margin pm_open_deg $margin] 1.0]
    set found [concat $found [differences $run [dict create ugf_electrode_khz [expr {$crossing / 1e3}] \
        ugf_open_khz [expr {$crossing / 1e3}]] [expr {0.01 * $crossing / 1e3}]]]
    set start [expr {20.0 * log10([lindex [loop_point $params 1 1.0] 0])}]
    return [concat $found [differences $run [dict create dc_loop_db $start] 0.01]]
}

test pm-65 {a two-pole loop with a margin of 65.6 deg is read within 1 deg} -body {
    stiff_differences pm_65
} -result {}

test pm-59 {a two-pole loop with a margin of 59.4 deg, under the 60 deg limit, is read within 1 deg} -body {
    stiff_differences pm_59
} -result {}

# The expected margins come from the stand-in's own loop gain, with the
# follower's share at iin worked out for each case.
proc loaded_differences {case run} {
    global cases
    set params [case_params $cases/$case.spice]
    lassign [loop_margin $params 1] electrode_crossing electrode_margin
    lassign [loop_margin $params 0] open_crossing open_margin
    puts [format "  electrode %.2f deg at %.2f kHz, open %.2f deg at %.2f kHz" \
        $electrode_margin [expr {$electrode_crossing / 1e3}] $open_margin [expr {$open_crossing / 1e3}]]
    set found [differences $run [dict create pm_electrode_deg $electrode_margin pm_open_deg $open_margin \
        pm_deg [expr {min($electrode_margin, $open_margin)}]] 1.0]
    set found [concat $found [differences $run [dict create ugf_electrode_khz [expr {$electrode_crossing / 1e3}]] \
        [expr {0.01 * $electrode_crossing / 1e3}]]]
    return [concat $found [differences $run [dict create ugf_open_khz [expr {$open_crossing / 1e3}]] \
        [expr {0.01 * $open_crossing / 1e3}]]]
}

test pm-electrode-worse {where the electrode's lag costs margin, the electrode case is the one reported} -body {
    set run [run_case conveyor_pm pm_electrode_worse]
    list [loaded_differences pm_electrode_worse $run] [expr {[figure $run pm_deg] == [figure $run pm_electrode_deg]}] \
        [expr {[figure $run pm_open_deg] - [figure $run pm_deg] > 10.0}]
} -result {{} 1 1}

test pm-open-worse {where the electrode's R_S raises the pole at iin, the open case is the one reported} -body {
    set run [run_case conveyor_pm pm_open_worse]
    list [loaded_differences pm_open_worse $run] [expr {[figure $run pm_deg] == [figure $run pm_open_deg]}] \
        [expr {[figure $run pm_electrode_deg] - [figure $run pm_deg] > 10.0}]
} -result {{} 1 1}

test pm-no-crossing {a loop gain of 0.5 prints no margin and its DC loop gain of -6 dB} -body {
    set run [run_case conveyor_pm pm_no_crossing]
    list [dict get $run errored] [printed_none $run $pm_figures] [near [figure $run dc_loop_db] -6.02 0.01]
} -result {0 1 1}

test pm-unheld {a loop that leaves iin 20 mV from vcm prints no margin} -body {
    set run [run_case conveyor_pm pm_unheld]
    list [dict get $run errored] [printed_none $run $pm_figures] [regexp {open: iin sits 20(\.0+)? mV from vcm} [dict get $run output]]
} -result {0 1 1}

test pm-wrong-sign {a loop of the wrong sign prints no margin} -body {
    set run [run_case conveyor_pm pm_wrong_sign]
    list [dict get $run errored] [printed_none $run $pm_figures] [regexp {no margin, .* phase 179} [dict get $run output]]
} -result {0 1 1}

puts "missing and garbled inputs"

test missing-out {a stand-in without the out port fails every bench and prints no figure} -body {
    set found {}
    dict for {bench names} $bench_figures {
        set run [run_case $bench missing_out]
        lappend found [dict get $run errored] [printed_none $run $names] \
            [regexp {Too many parameters for subcircuit} [dict get $run output]]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1}

test wrong-name {a stand-in under another subcircuit name fails every bench and prints no figure} -body {
    set found {}
    dict for {bench names} $bench_figures {
        set run [run_case $bench wrong_name]
        lappend found [dict get $run errored] [printed_none $run $names] \
            [regexp {unknown subckt} [dict get $run output]]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1}

test absent-standin {a stand-in that is not there fails the run} -body {
    set run [run_case conveyor_rin absent]
    list [dict get $run errored] [printed_none $run [dict get $bench_figures conveyor_rin]]
} -result {1 1}

cleanupTests
