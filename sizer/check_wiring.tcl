# Extracted wiring against each block's wiring.txt

source [file join [file dirname [info script]] dsz.tcl]

# A net whose total moved by more than this share was sized for another
# layout. A change of exactly the limit passes, and the comparison leaves
# room for the rounding of the quotient.
set limit_pct 10.0

proc usage {} {
    puts stderr "usage: tclsh sizer/check_wiring.tcl BLOCK... \[--netlists DIR\] \[--blocks DIR\]"
    exit 2
}

# Compare one block's nets and print a line for each, returning the counts
proc check_block {name netlists blocks} {
    global limit_pct
    set block [::dsz::topo::load_statements [file join $blocks $name topology.tcl]]
    set netlist [file join $netlists $name.spice]
    if {![file isfile $netlist]} {
        error "$netlist: no such file (run signoff run signoff/channel.toml first)"
    }
    set extracted [dict get [::dsz::wiring::extract $netlist $block] total]
    set path [file join $blocks $name $::dsz::wiring::file_name]
    set written [dict get [::dsz::wiring::parse $path] nets]

    set compared 0
    set failed 0
    set nets [lsort -dictionary -unique [concat [dict keys $extracted] [dict keys $written]]]
    foreach net $nets {
        set before absent
        set after absent
        set change -
        if {[dict exists $written $net]} {
            set before [dict get $written $net total]
        }
        if {[dict exists $extracted $net]} {
            set after [dict get $extracted $net]
        }
        if {$before eq "absent" || $after eq "absent"} {
            set verdict fail
        } elseif {$before == 0.0} {
            set verdict [expr {$after == 0.0 ? "pass" : "fail"}]
            set change [expr {$after == 0.0 ? "+0.00%" : "inf"}]
        } else {
            set percent [expr {($after - $before) / $before * 100.0}]
            set change [format %+.2f%% $percent]
            set verdict [expr {abs($percent) > $limit_pct + 1e-9 ? "fail" : "pass"}]
        }
        foreach value {before after} {
            if {[set $value] ne "absent"} {
                set $value [format %.4e [set $value]]
            }
        }
        ::dsz::say [format "%s %s %-8s file %-10s extracted %-10s change %s" \
            $verdict $name $net $before $after $change]
        incr compared
        incr failed [expr {$verdict eq "fail"}]
    }
    ::dsz::say "check-wiring $name: $compared nets compared against $path, $failed failed"
    return [list $compared $failed]
}

# read the command line
set names {}
set netlists build/signoff/channel/netlists
set blocks blocks
set index 0
while {$index < [llength $argv]} {
    set word [lindex $argv $index]
    if {[string match --* $word]} {
        set value [lindex $argv $index+1]
        if {$index + 1 >= [llength $argv]} {
            usage
        }
        switch -- $word {
            --netlists { set netlists $value }
            --blocks { set blocks $value }
            default { usage }
        }
        incr index 2
        continue
    }
    lappend names $word
    incr index
}
if {![llength $names]} {
    usage
}

set compared 0
set failed 0
foreach name $names {
    if {[catch {check_block $name $netlists $blocks} counts]} {
        ::dsz::say "fail $name: $counts"
        incr compared
        incr failed
        continue
    }
    incr compared [lindex $counts 0]
    incr failed [lindex $counts 1]
}
::dsz::say "check-wiring: $compared compared, $failed failed"
exit [expr {$failed > 0}]
