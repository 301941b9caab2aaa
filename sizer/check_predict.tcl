# Prediction check against ngspice

namespace eval ::dsz::check {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    variable ratio_limit 0.20
    variable headroom_limit 0.100

    # check deck and compared figures of each block
    # The comparator's supply current is left out, because its latch buffers
    # conduct at the latch's balanced level, which the switch model does not
    # predict; comparator_tran prints the supply current.
    variable blocks {
        dsm_ota {deck benches/ota_check.sp figures {gain_db ugf_mhz idd_ua}}
        dsm_comparator {deck benches/comparator_check.sp figures {gain_db idd_ua}}
        dsm_iref {deck benches/iref_check.sp figures {idd_ua}}
        dsm_conveyor {deck benches/conveyor_check.sp figures {idd_ua}}
    }

    # record kinds with their required and numeric keys
    variable kinds {
        size {required {device} numbers {sat L wf nf W id gmid vgs vds vsb weight idw}}
        op {required {corner device role sat id gm gmb gds vgs vds vsb vdsat headroom}
            numbers {sat id gm gmb gds vgs vds vsb vdsat headroom}}
        figure {required {corner name value} numbers {value}}
        node {required {} numbers {}}
        require {required {} numbers {}}
        spec {required {} numbers {}}
        branch {required {} numbers {}}
        supply {required {} numbers {}}
        condition {required {name value} numbers {value}}
        hold {required {net volts} numbers {volts}}
        trim {required {} numbers {}}
        trim_code {required {} numbers {}}
    }

    # keys of a simulated device line
    variable simulated_keys {id gm gmb gds vgs vds vsb vdsat m}
}

source [file join $::dsz::check::here toml.tcl]
source [file join $::dsz::check::here check_common.tcl]

interp alias {} ::dsz::check::say {} ::dsz::common::say
interp alias {} ::dsz::check::slurp {} ::dsz::common::slurp

# Split one record into its kind and its key value pairs
proc ::dsz::check::parse_record {text} {
    variable kinds
    set words [regexp -all -inline {\S+} $text]
    set kind [lindex $words 0]
    if {![dict exists $kinds $kind]} {
        error "unknown record kind '$kind'"
    }
    set pairs [lrange $words 1 end]
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "'$kind' record is not a list of key value pairs"
    }
    set record [dict create]
    foreach {key value} $pairs {
        if {[dict exists $record $key]} {
            error "key '$key' given twice"
        }
        dict set record $key $value
    }
    foreach key [dict get $kinds $kind required] {
        if {![dict exists $record $key]} {
            error "'$kind' record has no '$key'"
        }
    }
    foreach key [dict get $kinds $kind numbers] {
        if {[dict exists $record $key] && ![string is double -strict [dict get $record $key]]} {
            error "'$key' is not a number: '[dict get $record $key]'"
        }
    }
    if {[dict exists $record sat] && [dict get $record sat] ni {0 1}} {
        error "'sat' must be 0 or 1"
    }
    return [list $kind $record]
}

# Read predicted.txt into operating points and figures by corner
proc ::dsz::check::read_predicted {path} {
    set ops [dict create]
    set figures [dict create]
    set conditions [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[catch {parse_record $text} parsed]} {
            error "$path:$number: $parsed"
        }
        lassign $parsed kind record

        # file operating points and figures
        if {$kind eq "op"} {
            set corner [dict get $record corner]
            set device [dict get $record device]
            if {[dict exists $ops $corner $device]} {
                error "$path:$number: device $device given twice at $corner"
            }
            dict set ops $corner $device $record
        } elseif {$kind eq "figure"} {
            set corner [dict get $record corner]
            set name [dict get $record name]
            if {[dict exists $figures $corner $name]} {
                error "$path:$number: figure $name given twice at $corner"
            }
            dict set figures $corner $name [dict get $record value]
        } elseif {$kind eq "condition"} {
            set name [dict get $record name]
            if {![regexp {^[A-Za-z_]\w*$} $name]} {
                error "$path:$number: condition '$name' is not a name"
            }
            if {[dict exists $conditions $name]} {
                error "$path:$number: condition $name given twice"
            }
            dict set conditions $name [dict get $record value]
        }
    }
    if {[dict size $ops] == 0} {
        error "$path: no op records"
    }
    return [dict create ops $ops figures $figures conditions $conditions]
}

# Read the MOS instances of one subcircuit, with their m
proc ::dsz::check::read_netlist {path block} {
    set devices {}
    foreach instance [::dsz::common::read_instances $path $block] {
        set name [dict get $instance instance]
        set nodes [dict get $instance nodes]
        set parameters [dict get $instance parameters]
        regexp {^sky130_fd_pr__([np])fet_} [dict get $instance model] -> polarity
        if {[llength $nodes] != 4} {
            error "$path: '$name' has [llength $nodes] nodes, not 4"
        }
        set multiplier 1
        if {[dict exists $parameters m]} {
            set multiplier [dict get $parameters m]
        }
        if {![string is integer -strict $multiplier] || $multiplier < 1} {
            error "$path: '$name' has m=$multiplier"
        }
        lappend devices [dict create instance $name model [dict get $instance model] \
            type ${polarity}fet m $multiplier]
    }
    if {[llength $devices] == 0} {
        error "$path: no MOS devices in $block"
    }
    return $devices
}

# Read the name, process, temperature and supply of every signoff corner
proc ::dsz::check::read_corners {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set corners {}
    foreach entry [::dsz::toml::array [::dsz::toml::read $path] corner] {
        foreach key {name process temp vdd} {
            if {![dict exists $entry $key]} {
                error "$path:[dict get $entry _line]: corner has no '$key'"
            }
        }
        lappend corners [dict create name [dict get $entry name] \
            process [dict get $entry process] temp [dict get $entry temp] \
            vdd [dict get $entry vdd]]
    }
    if {[llength $corners] == 0} {
        error "$path: no corners"
    }
    return $corners
}

# Name of the kit device inside an instance, as ngspice flattens it
proc ::dsz::check::probe_name {device} {
    return [string tolower "[dict get $device instance].m[dict get $device model]"]
}

# The named corners of the limits file, in its order, or every corner
proc ::dsz::check::pick_corners {corners names} {
    if {$names eq "all"} {
        return $corners
    }
    set known {}
    foreach corner $corners {
        lappend known [dict get $corner name]
    }
    set picked {}
    foreach name [split $names ,] {
        if {$name ni $known} {
            error "corner '$name' is not in the limits file ([join $known {, }])"
        }
    }
    foreach corner $corners {
        if {[dict get $corner name] in [split $names ,]} {
            lappend picked $corner
        }
    }
    return $picked
}

# Write the per-run header that the check deck includes
proc ::dsz::check::write_header {path block corner library netlist devices {conditions {}}} {
    set probes {}
    foreach device $devices {
        lappend probes [probe_name $device]
    }
    set lines [list "* $block check at [dict get $corner name]"]
    lappend lines ".lib \"$library\" [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    dict for {name value} $conditions {
        lappend lines ".param $name=$value"
    }
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines ".control"
    lappend lines "set devices = ( [join $probes] )"
    lappend lines ".endc"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    ::dsz::common::write_spiceinit [file dirname $path]
}

# Read one ngspice log of the check deck
proc ::dsz::check::read_simulation {path} {
    variable simulated_keys
    set devices [dict create]
    set held [dict create]
    set figures [dict create]
    set done 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number

        # any error or failed measure voids the run
        if {[regexp -nocase {\merror\M|failed!|aborted} $line]} {
            error "$path:$number: ngspice reported '[string trim $line]'"
        }

        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            op {
                set values [lrange $words 3 end]
                set phase [lindex $words 1]
                if {$phase ni {device held} || [llength $values] != 2 * [llength $simulated_keys]} {
                    error "$path:$number: cannot parse '$line'"
                }
                set record [dict create]
                foreach key $simulated_keys {word value} $values {
                    if {$word ne $key || ![string is double -strict $value]} {
                        error "$path:$number: cannot parse '$line'"
                    }
                    dict set record $key $value
                }
                set instance [lindex [split [lindex $words 2] .] 0]
                if {$phase eq "held"} {
                    dict set held $instance $record
                } else {
                    dict set devices $instance $record
                }
            }
            figure {
                if {[llength $words] != 5 || [lindex $words 1] ne "name" ||
                    [lindex $words 3] ne "value" || ![string is double -strict [lindex $words 4]]} {
                    error "$path:$number: cannot parse '$line'"
                }
                dict set figures [lindex $words 2] [lindex $words 4]
            }
            check {
                if {$line eq "check done"} {
                    set done 1
                }
            }
        }
    }
    if {!$done} {
        error "$path: ends before 'check done'"
    }
    if {[dict size $devices] == 0} {
        error "$path: no device lines"
    }
    return [dict create devices $devices held $held figures $figures]
}

# Verdicts
proc ::dsz::check::ratio_passes {ratio} {
    variable ratio_limit
    return [expr {abs($ratio - 1.0) <= $ratio_limit}]
}

proc ::dsz::check::headroom_passes {volts} {
    variable headroom_limit
    return [expr {$volts >= $headroom_limit}]
}

# Ratio of a predicted to a simulated figure, with gains in dB taken as linear gains
proc ::dsz::check::figure_ratio {name predicted simulated} {
    if {[string match *_db $name]} {
        return [expr {10.0 ** (($predicted - $simulated) / 20.0)}]
    }
    if {$simulated <= 0} {
        error "simulated $name is $simulated"
    }
    return [expr {double($predicted) / $simulated}]
}

# Pick the label and ratio farthest from 1
proc ::dsz::check::worst {entries} {
    set pick {}
    foreach {label ratio} $entries {
        if {$pick eq "" || abs($ratio - 1.0) > abs([lindex $pick 1] - 1.0)} {
            set pick [list $label $ratio]
        }
    }
    return $pick
}

# Compare one corner, giving its rows and its errors
proc ::dsz::check::compare {corner prediction simulation devices figures} {
    set rows {}
    set errors {}
    if {![dict exists $prediction ops $corner]} {
        return [list {} [list "$corner: nothing predicted"]]
    }
    set predicted [dict get $prediction ops $corner]
    set simulated [dict get $simulation devices]

    # netlist devices against both sides
    foreach device $devices {
        set instance [dict get $device instance]
        set name [string range $instance 1 end]
        if {![dict exists $predicted $name]} {
            lappend errors "$corner: netlist device $instance has no prediction"
        }
        set key [string tolower $instance]
        if {[dict exists $simulated $key] && [dict get $simulated $key m] != [dict get $device m]} {
            lappend errors "$corner: $instance simulated with m=[dict get $simulated $key m], netlist has m=[dict get $device m]"
        }
    }

    # gm and headroom of every saturated device
    dict for {name record} $predicted {
        set key [string tolower "x$name"]
        if {![dict exists $simulated $key]} {
            lappend errors "$corner: device $name not found in the simulation output"
            continue
        }
        set op [dict get $simulated $key]

        # A closed switch whose gate sits at a rail is compared on its
        # on-resistance, taken as 1/gds near VDS = 0, in the held phase where
        # the deck prints one.
        set railed [expr {![dict exists $record railed] || [dict get $record railed]}]
        if {[dict get $record role] eq "switch" && [dict exists $record on] && [dict get $record on] && $railed} {
            set phaseOp $op
            if {[dict exists $simulation held] && [dict size [dict get $simulation held]] > 0} {
                if {![dict exists $simulation held $key]} {
                    lappend errors "$corner: switch $name not found in the held phase of the simulation output"
                    continue
                }
                set phaseOp [dict get $simulation held $key]
            }
            set gds [dict get $phaseOp gds]
            if {![string is double -strict [dict get $record ron]] || $gds <= 0} {
                lappend errors "$corner: switch $name has no on-resistance to compare"
            } else {
                set ratio [expr {double([dict get $record ron]) * $gds}]
                lappend rows [list $corner $name ron [dict get $record ron] [expr {1.0 / $gds}] $ratio \
                    [expr {[ratio_passes $ratio] ? "pass" : "fail"}]]
            }
        }
        # units of a biased stack on their drain current
        # A unit's gm is not the stack's, but every unit carries the stack's
        # current, which for a mirror output is the predicted figure itself.
        if {[dict exists $record stack] && [dict get $record role] ne "switch"} {
            set amps [expr {abs([dict get $op id])}]
            if {$amps <= 0} {
                lappend errors "$corner: stack unit $name has simulated current $amps"
            } else {
                set ratio [expr {abs(double([dict get $record id])) / $amps}]
                lappend rows [list $corner $name id [dict get $record id] $amps $ratio \
                    [expr {[ratio_passes $ratio] ? "pass" : "fail"}]]
            }
            continue
        }

        # saturated and latch devices on gm, latch devices at their
        # regenerating bias and without the headroom rule
        set latch [expr {[dict get $record role] eq "latch" && ![dict exists $record stack]}]
        if {![dict get $record sat] && !$latch} {
            continue
        }
        set gm [dict get $op gm]
        if {$gm <= 0} {
            lappend errors "$corner: device $name has simulated gm $gm"
        } else {
            set ratio [expr {double([dict get $record gm]) / $gm}]
            lappend rows [list $corner $name gm [dict get $record gm] $gm $ratio \
                [expr {[ratio_passes $ratio] ? "pass" : "fail"}]]
        }
        if {$latch} {
            continue
        }
        set headroom [expr {[dict get $op vds] - [dict get $op vdsat]}]
        set forecast [dict get $record headroom]
        set met [expr {[headroom_passes $headroom] && [headroom_passes $forecast]}]
        lappend rows [list $corner $name headroom $forecast $headroom - \
            [expr {$met ? "pass" : "fail"}]]
    }

    # block figures
    foreach figure $figures {
        if {![dict exists $prediction figures $corner $figure]} {
            lappend errors "$corner: figure $figure not predicted"
            continue
        }
        if {![dict exists $simulation figures $figure]} {
            lappend errors "$corner: figure $figure not in the simulation output"
            continue
        }
        set forecast [dict get $prediction figures $corner $figure]
        set value [dict get $simulation figures $figure]
        if {[catch {figure_ratio $figure $forecast $value} ratio]} {
            lappend errors "$corner: $ratio"
            continue
        }
        lappend rows [list $corner - $figure $forecast $value $ratio \
            [expr {[ratio_passes $ratio] ? "pass" : "fail"}]]
    }
    return [list $rows $errors]
}

# Start queued ngspice runs up to the job count
proc ::dsz::check::launch {} {
    variable queue
    variable running
    variable jobs
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue name folder deck]
        set ::dsz::check::folders($name) [file normalize $folder]
        set log [open [file join $folder ngspice.log] w]

        # Start ngspice from the run folder, so that the deck finds its header
        # there. Its notes go to a file of their own, because they can land in
        # the middle of a printed line.
        set previous [pwd]
        cd $folder
        set status [catch {open |[list ngspice -b $deck 2> ngspice.err] r} pipe]
        cd $previous
        if {$status} {
            close $log
            finish $name "cannot start ngspice: $pipe"
            continue
        }
        incr running
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list ::dsz::check::collect $name $pipe $log]
        say "check-predict: ngspice started at $name"
    }
}

proc ::dsz::check::collect {name pipe log} {
    variable running
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    set failure ""
    if {[catch {close $pipe} message]} {
        set failure "ngspice failed: $message"
    } elseif {![::dsz::common::hsa_noted $::dsz::check::folders($name)]} {
        set failure "ngspice did not run in the kit's hsa behaviour"
    }
    incr running -1
    finish $name $failure
    launch
}

proc ::dsz::check::finish {name failure} {
    variable outcomes
    variable queue
    variable running
    dict set outcomes $name $failure
    say "check-predict: ngspice finished at $name[expr {$failure eq "" ? "" : ", $failure"}]"
    if {[llength $queue] == 0 && $running == 0} {
        set ::dsz::check::all_done 1
    }
}

# Run each corner's deck in its own folder and return each corner's failure, empty when it ran
proc ::dsz::check::run_corners {runs count} {
    variable queue $runs
    variable running 0
    variable jobs $count
    variable outcomes [dict create]
    variable all_done 0
    set ::env(OMP_NUM_THREADS) 1
    launch
    if {!$all_done} {
        vwait ::dsz::check::all_done
    }
    return $outcomes
}

proc ::dsz::check::usage {} {
    return "usage: tclsh sizer/check_predict.tcl BLOCK ?-build DIR? ?-limits FILE? ?-jobs N? ?-corners NAMES?"
}

proc ::dsz::check::main {arguments} {
    variable root
    variable blocks

    # options
    set options [dict create -build [file join $root build] \
        -limits [file join $root signoff channel.limits.toml] -jobs 5 -corners all]
    set parsed [::dsz::common::arguments $arguments $options]
    if {$parsed eq ""} {
        puts stderr [usage]
        return 2
    }
    lassign $parsed block options
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr [usage]
        return 2
    }
    set folder [file join [dict get $options -build] $block]

    # inputs
    set errors {}
    if {[catch {
        if {![dict exists $blocks $block]} {
            error "no check deck for block $block"
        }
        set deck [file join $root [dict get $blocks $block deck]]
        if {![file readable $deck]} {
            error "$deck: no such file"
        }
        set library [::dsz::common::kit_library]
        set prediction [read_predicted [file join $folder predicted.txt]]
        set netlist [file join $folder $block.spice]
        set devices [read_netlist $netlist $block]
        set corners [read_corners [dict get $options -limits]]
        set corners [pick_corners $corners [dict get $options -corners]]
    } message]} {
        say "error: $message"
        say "check-predict: 0 compared, 1 failed"
        return 1
    }

    # one run folder and header per corner
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set run [file join $folder check $name]
        file delete -force $run
        file mkdir $run
        write_header [file join $run header.spice] $block $corner $library $netlist $devices \
            [dict get $prediction conditions]
        lappend runs $name $run $deck
    }
    set outcomes [run_corners $runs $jobs]

    # compare every corner
    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {[dict get $outcomes $name] ne ""} {
            lappend errors "$name: [dict get $outcomes $name]"
            continue
        }
        if {[catch {read_simulation [file join $folder check $name ngspice.log]} simulation]} {
            lappend errors "$name: $simulation"
            continue
        }
        lassign [compare $name $prediction $simulation $devices \
            [dict get $blocks $block figures]] found trouble
        lappend rows {*}$found
        lappend errors {*}$trouble
    }

    # table
    set format "%-8s %-8s %-9s %12s %12s %7s %s"
    say [format $format corner device quantity predicted simulated ratio verdict]
    set failed 0
    set worst [dict create]
    foreach row $rows {
        lassign $row corner device quantity forecast value ratio verdict
        set shown $ratio
        if {$ratio ne "-"} {
            set shown [format %.3f $ratio]
            dict lappend worst [expr {$device eq "-" ? $quantity : "$device $quantity"}] $corner $ratio
        }
        say [format $format $corner $device $quantity [format %.4g $forecast] \
            [format %.4g $value] $shown $verdict]
        if {$verdict ne "pass"} {
            incr failed
        }
    }

    # worst ratio over corners
    dict for {label entries} $worst {
        lassign [worst $entries] corner ratio
        say [format "worst %-18s %7.3f at %s" $label $ratio $corner]
    }

    foreach message $errors {
        say "error: $message"
    }
    incr failed [llength $errors]
    say "check-predict: [expr {[llength $rows] + [llength $errors]}] compared, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::dsz::check::main $::argv]
}
