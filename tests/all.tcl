# Run every tcltest file in its own tclsh and add up the results

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# listed misses: rows 'miss:TEST' of signoff/pending
set listed {}
if {[file readable signoff/pending]} {
    set channel [open signoff/pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^miss:([^\s*]+)\s} $line -> name]} {
            lappend listed $name
        }
    }
    close $channel
}

set passed 0
set failed 0
set misses {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "all.tcl: no test files"
    exit 1
}
foreach path $files {
    set name [file tail $path]
    puts "== $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output

    # tcltest's own tally line
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $output -> total good skipped bad]} {
        puts "all.tcl: $name ended without its tally, counted as one failure"
        incr failed
        continue
    }
    incr passed $good

    # a listed miss fails without failing the run
    set failures [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    set unlisted 0
    foreach {whole test} $failures {
        if {$test in $listed} {
            lappend misses $test
        } else {
            incr unlisted
        }
    }
    if {$skipped > 0} {
        puts "all.tcl: $name skipped $skipped tests, counted as failures"
    }
    incr failed [expr {$unlisted + $skipped}]
    if {$status && $bad == 0 && $skipped == 0} {
        puts "all.tcl: $name exited with an error, counted as one failure"
        incr failed
    }
}

foreach test $misses {
    puts "listed miss: $test"
}
file mkdir build/tests
set channel [open build/tests/counts.txt w]
puts $channel "$passed $failed"
close $channel
puts "unit tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
