# CI stage times

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh stages.tcl LOG"
    exit 2
}
set path [lindex $argv 0]
if {[catch {open $path r} channel]} {
    puts stderr "stages: cannot read $path"
    exit 1
}
set lines [split [string trimright [read $channel] \n] \n]
close $channel

# read one line a stage: name, exit status, wall, user and sys seconds
set stages {}
set number 0
foreach line $lines {
    incr number
    if {[llength $line] != 5} {
        puts stderr "stages: $path:$number: expected five fields in '$line'"
        exit 1
    }
    lassign $line name status wall user sys
    if {![string is integer -strict $status]} {
        puts stderr "stages: $path:$number: exit status '$status' is not an integer"
        exit 1
    }
    foreach value [list $wall $user $sys] {
        if {![string is double -strict $value] || $value < 0} {
            puts stderr "stages: $path:$number: '$value' is not a time in seconds"
            exit 1
        }
    }
    if {[dict exists $stages $name]} {
        puts stderr "stages: $path:$number: stage $name is recorded twice"
        exit 1
    }
    dict set stages $name [list $status $wall $user $sys]
}
if {[dict size $stages] == 0} {
    puts stderr "stages: $path holds no stage"
    exit 1
}

# print the table and the totals
set format "%-24s %6s %9s %9s %9s %9s"
puts [format $format stage exit "wall s" "user min" "sys min" "CPU min"]
set totals {0.0 0.0 0.0}
dict for {name record} $stages {
    lassign $record status wall user sys
    puts [format $format $name $status [format %.0f $wall] [format %.1f [expr {$user / 60.0}]] \
        [format %.1f [expr {$sys / 60.0}]] [format %.1f [expr {($user + $sys) / 60.0}]]]
    set totals [list [expr {[lindex $totals 0] + $wall}] [expr {[lindex $totals 1] + $user}] \
        [expr {[lindex $totals 2] + $sys}]]
}
lassign $totals wall user sys
puts [format $format total "" [format %.0f $wall] [format %.1f [expr {$user / 60.0}]] \
    [format %.1f [expr {$sys / 60.0}]] [format %.1f [expr {($user + $sys) / 60.0}]]]
puts [format "ci: %.1f CPU minutes (user %.1f, sys %.1f) in %.1f minutes of wall time" \
    [expr {($user + $sys) / 60.0}] [expr {$user / 60.0}] [expr {$sys / 60.0}] [expr {$wall / 60.0}]]
