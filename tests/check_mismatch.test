# Tests of check-mismatch

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases check_mismatch]
set script [file join $root sizer check_mismatch.tcl]
source $script

set work [file join $root build tests check_mismatch]
file delete -force $work
file mkdir $work

set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set limit $::dsz::spread::ratio_limit

proc progress {text} {
    puts "check_mismatch.test: $text"
    flush stdout
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Probes of MC1 and MB3 in copies 1 to 3, as the case logs print them
proc case_probes {} {
    global nfet pfet
    set probes [dict create]
    foreach {device model} [list MC1 $nfet MB3 $pfet] {
        for {set copy 1} {$copy <= 3} {incr copy} {
            dict set probes [::dsz::spread::probe $copy x$device $model] [list $device $copy]
        }
    }
    return $probes
}

# Error message of a reader on a case file, or "read" when it succeeds
proc predicted_error {name} {
    if {[catch {::dsz::spread::read_predicted [file join $::cases $name] tt {MB3 MC1}} message]} {
        return $message
    }
    return "read"
}

proc samples_error {name} {
    if {[catch {::dsz::spread::read_samples [file join $::cases $name] [case_probes] 3} message]} {
        return $message
    }
    return "read"
}

# Four samples about 1 uA whose sample sigma is 1e-8 * sqrt(4/3) A
proc known_samples {} {
    return {0.99e-6 1.01e-6 0.99e-6 1.01e-6}
}

proc known_sigma {} {
    return [expr {1e-8 * sqrt(4.0 / 3.0)}]
}

# Prediction of one device whose simulated sigma divided by it gives the ratio
proc forecast {ratio} {
    return [dict create id 1e-6 sigma [expr {[known_sigma] / $ratio}]]
}

# Device and verdict of every compared row
proc verdicts {rows} {
    set result {}
    foreach row $rows {
        lappend result [lindex $row 0] [lindex $row 6]
    }
    return $result
}

# Run check-mismatch in its own tclsh and return the exit code and the output
proc run_check {arguments} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output options]
    set code 0
    if {$status} {
        set code -1
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc last_line {text} {
    return [lindex [split [string trim $text] \n] end]
}

progress "predicted sigma records"

test predicted-good {the compared devices at tt are read, other corners and devices passed over} -body {
    set found [::dsz::spread::read_predicted [file join $cases predicted_good.txt] tt {MB3 MC1}]
    list [lsort [dict keys $found]] \
        [dict get $found MC1 id] [dict get $found MC1 sigma] \
        [dict get $found MB3 id] [dict get $found MB3 sigma]
} -result {{MB3 MC1} 2e-06 1.2e-07 2.6e-07 2.5e-08}

test predicted-other-corner {the same file read at ss_cold gives that corner's records} -body {
    set found [::dsz::spread::read_predicted [file join $cases predicted_good.txt] ss_cold {MB3 MC1}]
    list [dict get $found MC1 sigma] [dict get $found MB3 sigma]
} -result {1.5e-07 3.1e-08}

test predicted-reference-diode {a zero sigma of a device that is not compared is no error} -body {
    set found [::dsz::spread::read_predicted [file join $cases predicted_good.txt] tt {MC1}]
    dict keys $found
} -result MC1

test predicted-no-sigma {an op record without sigma is refused} -body {
    predicted_error predicted_no_sigma.txt
} -match regexp -result {predicted_no_sigma.txt:8: op record of MC1 has no 'sigma'$}

test predicted-bad-sigma {a sigma that is not a number is refused} -body {
    predicted_error predicted_bad_sigma.txt
} -match regexp -result {predicted_bad_sigma.txt:8: sigma of MC1 is not a number: '1.2e-O7'$}

test predicted-zero-sigma {a zero sigma of a compared device is refused} -body {
    predicted_error predicted_zero_sigma.txt
} -match regexp -result {predicted_zero_sigma.txt:8: sigma of MC1 is not above zero$}

test predicted-no-record {a compared device with no record at the corner is refused} -body {
    predicted_error predicted_no_record.txt
} -match regexp -result {predicted_no_record.txt: no op record of MC1 at tt$}

test predicted-twice {a device given twice at the corner is refused} -body {
    predicted_error predicted_twice.txt
} -match regexp -result {predicted_twice.txt:9: device MC1 given twice at tt$}

test predicted-odd {an op record with an odd number of words after its kind is refused} -body {
    predicted_error predicted_odd.txt
} -match regexp -result {predicted_odd.txt:8: op record is not a list of key value pairs$}

test predicted-missing-file {a missing file is refused with its path} -body {
    predicted_error no_such_predicted.txt
} -match regexp -result {no_such_predicted.txt: no such file$}

progress "ngspice sample logs"

test probe-name {a probe names the kit's inner device of one copy in lower case} -body {
    ::dsz::spread::probe 12 xMC1 $nfet
} -result {@m.xcopy12.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id]}

test samples-good {every copy of each device is read, PMOS currents as magnitudes} -body {
    set samples [::dsz::spread::read_samples [file join $cases samples_good.txt] [case_probes] 3]
    list [lsort [dict keys $samples]] \
        [lmap value [dict get $samples MC1] {format %.3g $value}] \
        [lmap value [dict get $samples MB3] {format %.3g $value}]
} -result {{MB3 MC1} {2.1e-06 1.9e-06 2e-06} {3.3e-07 2.7e-07 3e-07}}

test samples-good-statistics {the good log gives mean 2 uA and sigma 0.1 uA for MC1, 0.3 uA and 30 nA for MB3} -body {
    set samples [::dsz::spread::read_samples [file join $cases samples_good.txt] [case_probes] 3]
    lassign [::dsz::spread::statistics [dict get $samples MC1]] meanN sigmaN
    lassign [::dsz::spread::statistics [dict get $samples MB3]] meanP sigmaP
    list [near $meanN 2e-6 1e-9] [near $sigmaN 1e-7 1e-9] [near $meanP 3e-7 1e-9] [near $sigmaP 3e-8 1e-9]
} -result {1 1 1 1}

test samples-missing-copy {a copy without its current is refused} -body {
    samples_error samples_missing_copy.txt
} -match regexp -result {samples_missing_copy.txt: no current of MC1 in copy 2$}

test samples-garbled {a value that is not a number is refused} -body {
    samples_error samples_garbled.txt
} -match regexp -result {samples_garbled.txt:12: cannot parse '@m\.xcopy2\.xdut\.xmc1\.\S+ = 1\.9000e-0\.6'$}

test samples-ngspice-error {an ngspice Error line is refused} -body {
    samples_error samples_error.txt
} -match regexp -result {samples_error.txt:14: ngspice reported 'Error: no such vector @m\.xcopy1\.xdut\.xmb3\.\S+'$}

test samples-unfinished {a log without the 'spread done' line is refused} -body {
    samples_error samples_unfinished.txt
} -match regexp -result {samples_unfinished.txt: ends before 'spread done'$}

test samples-twice {a probe printed twice is refused} -body {
    samples_error samples_twice.txt
} -match regexp -result {samples_twice.txt:16: probe '@m\.xcopy2\.xdut\.xmb3\.\S+' printed twice$}

test samples-unexpected {a probe that was not asked for is refused} -body {
    samples_error samples_unexpected.txt
} -match regexp -result {samples_unexpected.txt:14: unexpected probe '@m\.xcopy4\.xdut\.xmc1\.\S+'$}

progress "statistics"

test statistics-by-hand {1, 2, 3 and 4 have mean 2.5 and sample sigma 1.2910} -body {
    lassign [::dsz::spread::statistics {1 2 3 4}] mean sigma
    list $mean [format %.4f $sigma]
} -result {2.5 1.2910}

test statistics-one-value {a single sample has no sigma} -body {
    ::dsz::spread::statistics {2e-6}
} -returnCodes error -result {fewer than two samples}

test statistics-known-samples {the compare samples have the sigma that the tests assume} -body {
    lassign [::dsz::spread::statistics [known_samples]] mean sigma
    list [near $mean 1e-6 1e-12] [near $sigma [known_sigma] 1e-9]
} -result {1 1}

progress "ratio limit"

test limit-value {the ratio limit is 0.35 either way} -body {
    set limit
} -result 0.35

test compare-limits {ratios 1.36 and 0.64 fail, 1.34 and 0.66 pass} -body {
    set samples [dict create MA [known_samples] MB [known_samples] MC [known_samples] MD [known_samples]]
    set predicted [dict create MA [forecast 1.36] MB [forecast 1.34] MC [forecast 0.64] MD [forecast 0.66]]
    set rows [::dsz::spread::compare $predicted $samples $limit]
    foreach row $rows {
        puts [format "%s ratio %.4f %s" [lindex $row 0] [lindex $row 5] [lindex $row 6]]
    }
    verdicts $rows
} -result {MA fail MB pass MC fail MD pass}

test compare-row {a row carries the device, predicted current, mean, both sigmas and the ratio} -body {
    set rows [::dsz::spread::compare [dict create MA [forecast 1.34]] [dict create MA [known_samples]] $limit]
    lassign [lindex $rows 0] device id mean predicted simulated ratio verdict
    list $device $id [near $mean 1e-6 1e-12] [near $predicted [expr {[known_sigma] / 1.34}] 1e-12] \
        [near $simulated [known_sigma] 1e-9] [near $ratio 1.34 1e-9] $verdict
} -result {MA 1e-6 1 1 1 1 pass}

test compare-factor-two {the same samples against a prediction doubled and halved both fail} -body {
    set samples [::dsz::spread::read_samples [file join $cases samples_good.txt] [case_probes] 3]
    set doubled [dict create MC1 [dict create id 2e-6 sigma 2e-7]]
    set halved [dict create MC1 [dict create id 2e-6 sigma 5e-8]]
    set result {}
    foreach predicted [list $doubled $halved] {
        set row [lindex [::dsz::spread::compare $predicted $samples $limit] 0]
        lappend result [format %.3f [lindex $row 5]] [lindex $row 6]
    }
    set result
} -result {0.500 fail 2.000 fail}

test compare-case-files {the good predicted file against the good log passes both devices} -body {
    set predicted [::dsz::spread::read_predicted [file join $cases predicted_good.txt] tt {MB3 MC1}]
    set samples [::dsz::spread::read_samples [file join $cases samples_good.txt] [case_probes] 3]
    set rows [::dsz::spread::compare $predicted $samples $limit]
    lmap row $rows {list [lindex $row 0] [format %.3f [lindex $row 5]] [lindex $row 6]}
} -result {{MB3 1.200 pass} {MC1 0.833 pass}}

test compare-no-samples {a predicted device without samples is refused} -body {
    ::dsz::spread::compare [dict create MA [forecast 1.0]] [dict create MB [known_samples]] $limit
} -returnCodes error -result {no samples of MA}

progress "worst row"

test worst-either-order {the larger ratio error is picked whatever the order of the devices} -body {
    set samples [dict create MA [known_samples] MB [known_samples]]
    set picks {}
    foreach predicted [list [dict create MA [forecast 1.1] MB [forecast 1.3]] \
            [dict create MB [forecast 1.3] MA [forecast 1.1]]] {
        lappend picks [lindex [::dsz::spread::worst [::dsz::spread::compare $predicted $samples $limit]] 0]
    }
    set picks
} -result {MB MB}

test worst-below-one {a ratio of 0.6 is farther from one than 1.3, in either order} -body {
    set samples [dict create MA [known_samples] MB [known_samples]]
    set picks {}
    foreach predicted [list [dict create MA [forecast 1.3] MB [forecast 0.6]] \
            [dict create MB [forecast 0.6] MA [forecast 1.3]]] {
        set row [::dsz::spread::worst [::dsz::spread::compare $predicted $samples $limit]]
        lappend picks [lindex $row 0] [format %.2f [lindex $row 5]]
    }
    set picks
} -result {MB 0.60 MB 0.60}

progress "command line"

test main-missing-predicted {a build folder without predicted.txt exits 1 with one failure} -body {
    set empty [file join $work empty]
    file mkdir $empty
    lassign [run_check [list dsm_ota -build $empty]] code output
    puts $output
    list $code [regexp -line {^error: .*dsm_ota/predicted\.txt: no such file$} $output] [last_line $output]
} -result {1 1 {check-mismatch: 0 compared, 1 failed}}

test main-unknown-block {a block without a mismatch fixture exits 1} -body {
    lassign [run_check [list noblock -build [file join $work empty]]] code output
    puts $output
    list $code [regexp -line {^error: no mismatch fixture for block noblock$} $output] [last_line $output]
} -result {1 1 {check-mismatch: 0 compared, 1 failed}}

test main-bad-option {an unknown option exits 2 with the usage} -body {
    lassign [run_check {dsm_ota -seed 5}] code output
    list $code [string match "usage: tclsh sizer/check_mismatch.tcl BLOCK*" $output]
} -result {2 1}

test main-option-without-value {an option without its value exits 2} -body {
    lassign [run_check {dsm_ota -build}] code output
    list $code [string match "usage: *" $output]
} -result {2 1}

test main-no-block {no block exits 2} -body {
    lindex [run_check {}] 0
} -result 2

cleanupTests
