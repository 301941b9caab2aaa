# Mismatch check against ngspice samples

namespace eval ::dsz::spread {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    variable ratio_limit 0.35

    # fixture, corners, copies, seed and compared devices of each block
    # The cold fast corner has the highest gm/ID, so it shows a wrong
    # temperature dependence of the sigma that the typical corner hides.
    # The comparator runs open loop, so its pair halves and load diodes split
    # by the amplified input offset, which the offset figure predicts. Only
    # the tails, the latch tail and the first stage's sinks, which pair B
    # always feeds, are compared here.
    variable blocks {
        dsm_ota {fixture benches/ota_spread.sp subckt ota_spread_fixture corners {tt ff_cold}
            copies 40 seed 100101 devices {MTAIL MS1 MS2 M1 M2 MC1 MC2 MB2 MB3}}
        dsm_comparator {fixture benches/comparator_spread.sp subckt comparator_spread_fixture corners {tt ff_cold}
            copies 40 seed 100201 devices {MT1A MT2 MTL MK1M MB3}}
        dsm_iref {fixture benches/iref_spread.sp subckt iref_spread_fixture corners {tt ff_cold}
            copies 40 seed 100301 devices {MN1_1 MN2_1 MP0_1 MP1_1 MPB_1 MNT_1}}
        dsm_conveyor {fixture benches/conveyor_spread.sp subckt conveyor_spread_fixture corners {tt ff_cold}
            copies 40 seed 100401 devices {MSK1_1 MSK2_1 MSRC_1 MPD_1 MNP_1 MTL MCN MCP}}
    }
}

source [file join $::dsz::spread::here toml.tcl]
source [file join $::dsz::spread::here check_common.tcl]
source [file join $::dsz::spread::here mismatch.tcl]

interp alias {} ::dsz::spread::say {} ::dsz::common::say
interp alias {} ::dsz::spread::slurp {} ::dsz::common::slurp
interp alias {} ::dsz::spread::statistics {} ::dsz::mismatch::statistics

# Predicted current and sigma of the compared devices at one corner
proc ::dsz::spread::read_predicted {path corner devices} {
    set found [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "op"} {
            continue
        }
        set pairs [lrange $words 1 end]
        if {[llength $pairs] % 2} {
            error "$path:$number: op record is not a list of key value pairs"
        }
        if {![dict exists $pairs corner] || ![dict exists $pairs device]} {
            error "$path:$number: op record has no corner or device"
        }
        set device [dict get $pairs device]
        if {[dict get $pairs corner] ne $corner || $device ni $devices} {
            continue
        }
        foreach key {id sigma} {
            if {![dict exists $pairs $key]} {
                error "$path:$number: op record of $device has no '$key'"
            }
            if {![string is double -strict [dict get $pairs $key]]} {
                error "$path:$number: $key of $device is not a number: '[dict get $pairs $key]'"
            }
        }
        if {[dict get $pairs sigma] <= 0} {
            error "$path:$number: sigma of $device is not above zero"
        }
        if {[dict exists $found $device]} {
            error "$path:$number: device $device given twice at $corner"
        }
        dict set found $device [dict create id [dict get $pairs id] sigma [dict get $pairs sigma]]
    }
    foreach device $devices {
        if {![dict exists $found $device]} {
            error "$path: no op record of $device at $corner"
        }
    }
    return $found
}

# Probe of one device in one copy, as ngspice flattens the names
proc ::dsz::spread::probe {copy instance model} {
    return [string tolower "@m.xcopy$copy.xdut.$instance.m$model\[id\]"]
}

# Drain currents of every copy from the ngspice log, by device
proc ::dsz::spread::read_samples {path probes copies} {
    set values [dict create]
    set number 0
    set done 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[regexp -nocase {\merror\M|failed!|aborted|singular} $line]} {
            error "$path:$number: ngspice reported '[string trim $line]'"
        }
        if {$line eq "spread done"} {
            set done 1
            continue
        }
        if {![regexp {^(@\S+)\s*=\s*(\S+)$} [string trim $line] -> name value]} {
            continue
        }
        if {![dict exists $probes $name]} {
            error "$path:$number: unexpected probe '$name'"
        }
        if {![string is double -strict $value]} {
            error "$path:$number: cannot parse '[string trim $line]'"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: probe '$name' printed twice"
        }
        dict set values $name $value
    }
    if {!$done} {
        error "$path: ends before 'spread done'"
    }

    # every device in every copy
    set samples [dict create]
    dict for {name key} $probes {
        lassign $key device copy
        if {![dict exists $values $name]} {
            error "$path: no current of $device in copy $copy"
        }
        dict lappend samples $device [expr {abs([dict get $values $name])}]
    }
    dict for {device list} $samples {
        if {[llength $list] != $copies} {
            error "$path: $device has [llength $list] samples, not $copies"
        }
    }
    return $samples
}

# One row a device: predicted and simulated sigma, their ratio and a verdict
proc ::dsz::spread::compare {predicted samples limit} {
    set rows {}
    dict for {device forecast} $predicted {
        if {![dict exists $samples $device]} {
            error "no samples of $device"
        }
        lassign [statistics [dict get $samples $device]] mean sigma
        set ratio [expr {$sigma / [dict get $forecast sigma]}]
        set verdict [expr {abs($ratio - 1.0) <= $limit ? "pass" : "fail"}]
        lappend rows [list $device [dict get $forecast id] $mean [dict get $forecast sigma] $sigma $ratio $verdict]
    }
    return $rows
}

# Row whose ratio lies farthest from one
proc ::dsz::spread::worst {rows} {
    set worst ""
    foreach row $rows {
        set distance [expr {abs([lindex $row 5] - 1.0)}]
        if {$worst eq "" || $distance > [lindex $worst 0]} {
            set worst [list $distance $row]
        }
    }
    return [lindex $worst 1]
}

# The run deck: every copy of the fixture, then one print a probe
proc ::dsz::spread::write_deck {path block setting library netlist fixture probes} {
    set lines [list "* $block mismatch samples at [dict get $setting corner name]"]
    lappend lines ".lib \"$library\" [dict get $setting corner process]_mm"
    lappend lines ".option seed=[dict get $setting seed]"
    lappend lines ".temp [dict get $setting corner temp]"
    lappend lines ".param vdd=[dict get $setting corner vdd]"
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines ".include \"[file normalize $fixture]\""
    lappend lines "Vdd vdd 0 {vdd}"
    lappend lines "Vss vss 0 0"
    for {set copy 1} {$copy <= [dict get $setting copies]} {incr copy} {
        lappend lines "Xcopy$copy vdd vss [dict get $setting subckt]"
    }
    lappend lines ".control" "op"
    dict for {name key} $probes {
        lappend lines "print $name"
    }
    lappend lines "echo spread done" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    ::dsz::common::write_spiceinit [file dirname $path]
}

proc ::dsz::spread::usage {} {
    return "usage: tclsh sizer/check_mismatch.tcl BLOCK ?-build DIR? ?-limits FILE?"
}

proc ::dsz::spread::main {arguments} {
    variable root
    variable blocks
    variable ratio_limit

    # options
    set options [dict create -build [file join $root build] \
        -limits [file join $root signoff channel.limits.toml]]
    set parsed [::dsz::common::arguments $arguments $options]
    if {$parsed eq ""} {
        puts stderr [usage]
        return 2
    }
    lassign $parsed block options
    set folder [file join [dict get $options -build] $block]

    # inputs
    if {[catch {
        if {![dict exists $blocks $block]} {
            error "no mismatch fixture for block $block"
        }
        set setting [dict get $blocks $block]
        set fixture [file join $root [dict get $setting fixture]]
        if {![file readable $fixture]} {
            error "$fixture: no such file"
        }
        set library [::dsz::common::kit_library]
        set corners {}
        set entries [::dsz::toml::array [::dsz::toml::read [dict get $options -limits]] corner]
        foreach name [dict get $setting corners] {
            set found ""
            foreach entry $entries {
                if {[dict get $entry name] eq $name} {
                    set found $entry
                }
            }
            if {$found eq ""} {
                error "[dict get $options -limits]: no corner $name"
            }
            lappend corners $found
        }
        set devices [dict get $setting devices]
        set predictions [dict create]
        foreach corner $corners {
            dict set predictions [dict get $corner name] \
                [read_predicted [file join $folder predicted.txt] [dict get $corner name] $devices]
        }

        # probes of the compared devices in every copy
        set netlist [file join $folder $block.spice]
        set models [dict create]
        foreach instance [::dsz::common::read_instances $netlist $block] {
            dict set models [string tolower [dict get $instance instance]] [dict get $instance model]
        }
        set probes [dict create]
        foreach device $devices {
            set instance [string tolower x$device]
            if {![dict exists $models $instance]} {
                error "$netlist: no instance $instance"
            }
            for {set copy 1} {$copy <= [dict get $setting copies]} {incr copy} {
                dict set probes [probe $copy $instance [dict get $models $instance]] [list $device $copy]
            }
        }
    } message]} {
        say "error: $message"
        say "check-mismatch: 0 compared, 1 failed"
        return 1
    }

    # one ngspice run of every copy at each corner
    set ::env(OMP_NUM_THREADS) 1
    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set setting corner $corner
        set run [file join $folder spread $name]
        file delete -force $run
        file mkdir $run
        write_deck [file join $run spread.sp] $block $setting $library $netlist $fixture $probes
        say "check-mismatch: $block, [dict get $setting copies] copies at $name, seed [dict get $setting seed]"
        set here [pwd]
        cd $run
        set status [catch {exec ngspice -b spread.sp > ngspice.log 2> ngspice.err} message]
        cd $here
        if {[catch {
            if {$status} {
                error "ngspice failed: $message"
            }
            if {![::dsz::common::hsa_noted $run]} {
                error "ngspice did not run in the kit's hsa behaviour"
            }
            set samples [read_samples [file join $run ngspice.log] $probes [dict get $setting copies]]
            set found [compare [dict get $predictions $name] $samples $ratio_limit]
        } message]} {
            say "error: $name: $message"
            say "check-mismatch: [llength $rows] compared, 1 failed"
            return 1
        }
        foreach row $found {
            lappend rows [linsert $row 0 $name]
        }
    }

    # table
    set format "%-8s %-7s %10s %10s %10s %10s %7s %s"
    say [format $format corner device id_ua mean_ua sigma_pred sigma_sim ratio verdict]
    set failed 0
    foreach row $rows {
        lassign $row name device id mean forecast sigma ratio verdict
        say [format $format $name $device [format %.4f [expr {$id * 1e6}]] [format %.4f [expr {$mean * 1e6}]] \
            [format %.4f [expr {$forecast * 1e6}]] [format %.4f [expr {$sigma * 1e6}]] \
            [format %.3f $ratio] $verdict]
        if {$verdict ne "pass"} {
            incr failed
        }
    }
    foreach row $rows {
        lassign $row name device id mean forecast sigma ratio verdict
        if {$verdict ne "pass"} {
            say [format "error: %s at %s: simulated sigma is %.3f times the predicted, outside 1 +- %.2f" \
                $device $name $ratio $ratio_limit]
        }
    }
    set row [worst [lmap row $rows {lrange $row 1 end}]]
    say [format "worst %s, ratio %.3f (limit %.2f either way)" [lindex $row 0] [lindex $row 5] $ratio_limit]
    say "check-mismatch: [llength $rows] compared, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::dsz::spread::main $::argv]
}
