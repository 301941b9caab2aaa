# CI stage timer and its report

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases stages]
set scratch [file join $root build tests stages]
file delete -force $scratch
file mkdir $scratch

proc progress {text} {
    puts "stages.test: $text"
    flush stdout
}

# Run a command and return its exit code and output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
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

proc report {name} {
    run [info nameofexecutable] .ci/stages.tcl [file join $::cases $name]
}

proc stage {log args} {
    run bash .ci/stage [file join $::scratch $log] {*}$args
}

# read the one record of a stage log
proc record {log} {
    set channel [open [file join $::scratch $log] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 1} {
        error "$log holds [llength $lines] records"
    }
    return [lindex $lines 0]
}

# report
progress "report totals and refusals"

# Hand sums of two_stages.txt: user 240.0 + 3000.6 s = 54.01 min, sys
# 6.0 + 90 s = 1.6 min, wall 1230.5 s = 20.5 min.
test report-totals {the totals are the sums of every stage} -body {
    lassign [report two_stages.txt] code output
    list $code [regexp -line {^ci: 55\.6 CPU minutes \(user 54\.0, sys 1\.6\) in 20\.5 minutes of wall time$} $output]
} -result {0 1}

test report-failed-stage {a stage's exit status is printed} -body {
    lassign [report two_stages.txt] code output
    regexp -line {^signoff\s+1\s+1200\s+50\.0\s+1\.5\s+51\.5$} $output
} -result 1

foreach {name file} {
    missing no_such_log.txt
    empty empty.txt
    four-fields four_fields.txt
    not-a-number not_a_number.txt
    negative negative.txt
    status-text status_text.txt
    twice twice.txt
} {
    test report-refuses-$name "the report fails on $file" -body {
        lindex [report $file] 0
    } -result 1
}

# stage
progress "stage status, names and arguments"

test stage-status {a failing command's status is kept and recorded} -body {
    lassign [stage failing.txt three sh -c {exit 3}] code output
    list $code [lrange [record failing.txt] 0 1]
} -result {3 {three 3}}

test stage-bad-name {a name with a space is refused} -body {
    lindex [stage bad_name.txt "two words" true] 0
} -result 2

test stage-no-command {a stage without a command is refused} -body {
    lindex [stage no_command.txt lonely] 0
} -result 2

# Compare the recorded CPU time with the child's own count from
# /proc/self/stat, and check that a sleeping child is recorded with wall
# time and almost no CPU time, so user and wall cannot be swapped.
progress "stage times against the child's own count"

set burner [file join $scratch burner.tcl]
set channel [open $burner w]
puts $channel {
    for {set i 0} {$i < 1000000} {incr i} {}
    set stat [open /proc/self/stat r]
    set fields [split [lindex [split [read $stat] )] 1]]
    close $stat
    puts [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
}
close $channel

test stage-cpu-second-count {recorded CPU time matches the child's own within 20% and 0.05 s} -body {
    lassign [stage burner.txt burner [info nameofexecutable] $burner] code output
    set own [lindex [split [string trim $output] \n] 0]
    lassign [record burner.txt] name status wall user sys
    set recorded [expr {$user + $sys}]
    progress "burner: $recorded s recorded, $own s counted by the child"
    list $code [expr {$own > 0.1 && abs($recorded - $own) <= 0.2 * $own + 0.05}]
} -result {0 1}

test stage-wall-not-cpu {a sleeping child has wall time and almost no CPU time} -body {
    lassign [stage sleeper.txt sleeper sleep 0.3] code output
    lassign [record sleeper.txt] name status wall user sys
    list $code [expr {$wall >= 0.25}] [expr {$user + $sys < 0.1}]
} -result {0 1 1}

cleanupTests
