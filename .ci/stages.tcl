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
proc row {name status wall user sys} {
    puts [format $::format $name $status [format %.0f $wall] [format %.1f [expr {$user / 60.0}]] \
        [format %.1f [expr {$sys / 60.0}]] [format %.1f [expr {($user + $sys) / 60.0}]]]
}
puts [format $format stage exit "wall s" "user min" "sys min" "CPU min"]
lassign {0.0 0.0 0.0} wall_total user_total sys_total
dict for {name record} $stages {
    lassign $record status wall user sys
    row $name $status $wall $user $sys
    set wall_total [expr {$wall_total + $wall}]
    set user_total [expr {$user_total + $user}]
    set sys_total [expr {$sys_total + $sys}]
}
row total "" $wall_total $user_total $sys_total
puts [format "ci: %.1f CPU minutes (user %.1f, sys %.1f) in %.1f minutes of wall time" \
    [expr {($user_total + $sys_total) / 60.0}] [expr {$user_total / 60.0}] \
    [expr {$sys_total / 60.0}] [expr {$wall_total / 60.0}]]
