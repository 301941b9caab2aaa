# Tests of check-predict

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases check_predict]
set script [file join $root sizer check_predict.tcl]
source $script

set work [file join $root build tests check_predict]
file delete -force $work
file mkdir $work

# Verdicts of the compared rows, keyed by device and quantity
proc verdicts {rows} {
    set result [dict create]
    foreach row $rows {
        lassign $row corner device quantity forecast value ratio verdict
        dict set result "$device $quantity" $verdict
    }
    return $result
}

proc limit_case {} {
    global cases
    set prediction [::dsz::check::read_predicted [file join $cases limits_predicted.txt]]
    set simulation [::dsz::check::read_simulation [file join $cases limits_output.txt]]
    set devices [::dsz::check::read_netlist [file join $cases limits_netlist.spice] limits]
    return [list $prediction $simulation $devices]
}

# Run check-predict in its own tclsh and return the exit code and the output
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

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# limits of the comparison
test ratio-limits {ratios 1.19 and 0.81 pass, 1.21 and 0.79 fail} -body {
    lmap ratio {1.19 0.81 1.21 0.79} {::dsz::check::ratio_passes $ratio}
} -result {1 1 0 0}

test headroom-limits {headroom 0.101 V passes and 0.099 V fails} -body {
    lmap volts {0.101 0.099} {::dsz::check::headroom_passes $volts}
} -result {1 0}

test limits-from-files {gm, headroom and figures judged from case files at each side of the limits} -body {
    lassign [limit_case] prediction simulation devices
    lassign [::dsz::check::compare tt $prediction $simulation $devices {gain_db ugf_mhz}] rows errors
    set result [verdicts $rows]
    list [dict get $result "MG119 gm"] [dict get $result "MG081 gm"] \
        [dict get $result "MG121 gm"] [dict get $result "MG079 gm"] \
        [dict get $result "MH101 headroom"] [dict get $result "MH099 headroom"] \
        [dict get $result "MP101 headroom"] [dict get $result "MP099 headroom"] \
        [dict get $result "- ugf_mhz"] [dict get $result "- gain_db"] $errors
} -result {pass pass fail fail pass fail pass fail pass pass {}}

test gain-linear {gain goes as a ratio of linear gains, which fails where a ratio of dB would pass} -body {
    set ratio [::dsz::check::figure_ratio gain_db 84.2 77.4]
    list [format %.3f $ratio] [::dsz::check::ratio_passes $ratio] \
        [::dsz::check::ratio_passes [expr {84.2 / 77.4}]]
} -result {2.188 0 1}

test gain-linear-limits {gain ratios of 1.19 and 0.81 pass, 1.21 and 0.79 fail} -body {
    lmap ratio {1.19 0.81 1.21 0.79} {
        ::dsz::check::ratio_passes [::dsz::check::figure_ratio gain_db \
            [expr {80 + 20 * log10($ratio)}] 80]
    }
} -result {1 1 0 0}

# worst over corners
test worst-low-first {the ratio farthest from 1 is picked when it comes first} -body {
    list [::dsz::check::worst {tt 0.85 ss_cold 1.10}] [::dsz::check::worst {tt 1.15 ss_cold 0.88}]
} -result {{tt 0.85} {tt 1.15}}

test worst-low-last {the ratio farthest from 1 is picked when it comes last} -body {
    list [::dsz::check::worst {tt 1.10 ss_cold 0.85}] [::dsz::check::worst {tt 0.88 ss_cold 1.15}]
} -result {{ss_cold 0.85} {ss_cold 1.15}}

# predicted.txt
test predicted-missing {a missing predicted.txt fails} -body {
    ::dsz::check::read_predicted [file join $work nowhere predicted.txt]
} -returnCodes error -match glob -result {*predicted.txt: no such file}

test predicted-garbled {a record cut short fails with its line} -body {
    ::dsz::check::read_predicted [file join $cases garbled_predicted.txt]
} -returnCodes error -match glob -result {*garbled_predicted.txt:3: 'op' record is not a list of key value pairs}

test predicted-text-number {a gm that is not a number fails} -body {
    ::dsz::check::read_predicted [file join $cases text_number_predicted.txt]
} -returnCodes error -match glob -result {*:2: 'gm' is not a number: '1.19e-05x'}

test predicted-unknown-kind {an unknown record kind fails} -body {
    spit [file join $work unknown_kind.txt] "opp corner tt device M1 sat 1\n"
    ::dsz::check::read_predicted [file join $work unknown_kind.txt]
} -returnCodes error -match glob -result {*:1: unknown record kind 'opp'}

test predicted-no-corner {a corner with nothing predicted fails} -body {
    lassign [limit_case] prediction simulation devices
    lindex [::dsz::check::compare ss_cold $prediction $simulation $devices {gain_db ugf_mhz}] 1
} -result {{ss_cold: nothing predicted}}

# simulation output
test simulation-complete {a complete ngspice log gives every device and both figures} -body {
    set simulation [::dsz::check::read_simulation [file join $cases complete_output.txt]]
    list [dict size [dict get $simulation devices]] \
        [dict get $simulation devices xm1 m] [dict get $simulation devices xm1 gm] \
        [lsort [dict keys [dict get $simulation figures]]]
} -result {18 7 5.95446E-05 {gain_db ugf_mhz}}

test simulation-device-missing {a predicted device that the simulation lacks fails} -body {
    set prediction [::dsz::check::read_predicted [file join $cases unknown_device_predicted.txt]]
    set simulation [::dsz::check::read_simulation [file join $cases limits_output.txt]]
    set devices [::dsz::check::read_netlist [file join $cases limits_netlist.spice] limits]
    set errors [lindex [::dsz::check::compare tt $prediction $simulation $devices {gain_db ugf_mhz}] 1]
    lsearch -inline $errors *MG200*
} -result {tt: device MG200 not found in the simulation output}

test simulation-unpredicted-device {a netlist device with no prediction fails} -body {
    set prediction [::dsz::check::read_predicted [file join $cases unknown_device_predicted.txt]]
    set simulation [::dsz::check::read_simulation [file join $cases limits_output.txt]]
    set devices [::dsz::check::read_netlist [file join $cases limits_netlist.spice] limits]
    set errors [lindex [::dsz::check::compare tt $prediction $simulation $devices {gain_db ugf_mhz}] 1]
    lsearch -inline $errors *XMG081*
} -result {tt: netlist device XMG081 has no prediction}

test simulation-wrong-m {a device simulated at an m other than the netlist's fails} -body {
    lassign [limit_case] prediction simulation devices
    set devices [lmap device $devices {
        if {[dict get $device instance] eq "XMP101"} {dict set device m 2}
        set device
    }]
    lindex [::dsz::check::compare tt $prediction $simulation $devices {gain_db ugf_mhz}] 1
} -result {{tt: XMP101 simulated with m=3, netlist has m=2}}

test simulation-truncated {an ngspice log cut inside the device list fails} -body {
    ::dsz::check::read_simulation [file join $cases truncated_output.txt]
} -returnCodes error -match glob -result {*truncated_output.txt: ends before 'check done'}

test simulation-error {an ngspice error in an otherwise complete log fails} -body {
    ::dsz::check::read_simulation [file join $cases error_output.txt]
} -returnCodes error -match glob -result {*error_output.txt:17: ngspice reported 'Error: no such device*}

test simulation-garbled {a device line with a value that is not a number fails} -body {
    ::dsz::check::read_simulation [file join $cases garbled_output.txt]
} -returnCodes error -match glob -result {*garbled_output.txt:18: cannot parse 'op device xm1.*}

test simulation-missing {a missing ngspice log fails} -body {
    ::dsz::check::read_simulation [file join $work nowhere ngspice.log]
} -returnCodes error -match glob -result {*ngspice.log: no such file}

# netlist and corners
test netlist-placeholder {the placeholder netlist gives its MOS devices with their m} -body {
    set devices [::dsz::check::read_netlist [file join $root tests cases ota_placeholder.spice] dsm_ota]
    set first [lindex $devices 1]
    list [llength $devices] [dict get $first instance] [dict get $first type] [dict get $first m] \
        [::dsz::check::probe_name $first]
} -result {18 XM1 pfet 7 xm1.msky130_fd_pr__pfet_g5v0d10v5}

test netlist-garbled {an element that the check cannot probe fails} -body {
    ::dsz::check::read_netlist [file join $cases garbled_netlist.spice] limits
} -returnCodes error -match glob -result {*cannot parse 'Q1 a b vss npn' in limits}

test netlist-no-block {a netlist without the block fails} -body {
    ::dsz::check::read_netlist [file join $root tests cases ota_placeholder.spice] dsm_comparator
} -returnCodes error -match glob -result {*: no subcircuit dsm_comparator}

test corners-signoff {the five signoff corners are read with process, temperature and supply} -body {
    lmap corner [::dsz::check::read_corners [file join $root signoff channel.limits.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]
    }
} -result {{tt tt 27 3.3} {ss_cold ss -40 3.3} {ss_hot ss 125 3.3} {ff_cold ff -40 3.3} {ff_hot ff 125 3.3}}

test corners-missing {a missing limits file fails} -body {
    ::dsz::check::read_corners [file join $work nowhere.toml]
} -returnCodes error -match glob -result {*nowhere.toml: no such file}

test corners-picked {picked corners keep the limits file's order} -body {
    set corners [::dsz::check::read_corners [file join $root signoff channel.limits.toml]]
    lmap corner [::dsz::check::pick_corners $corners ff_hot,tt] {dict get $corner name}
} -result {tt ff_hot}

test corners-unknown {a corner that the limits file lacks fails} -body {
    set corners [::dsz::check::read_corners [file join $root signoff channel.limits.toml]]
    ::dsz::check::pick_corners $corners tt,nokit_hot
} -returnCodes error -result {corner 'nokit_hot' is not in the limits file (tt, ss_cold, ss_hot, ff_cold, ff_hot)}

test conditions-read {the spec's load is read from predicted.txt} -body {
    dict get [::dsz::check::read_predicted [file join $cases placeholder_predicted.txt]] conditions
} -result {cload 5e-12}

test conditions-twice {a condition given twice fails} -body {
    set path [file join $work condition_twice.txt]
    spit $path "[slurp [file join $cases placeholder_predicted.txt]]condition name cload value 1e-11\n"
    ::dsz::check::read_predicted $path
} -returnCodes error -match glob -result {*condition_twice.txt:*: condition cload given twice}

test conditions-garbled {a condition value that is no number fails} -body {
    set path [file join $work condition_garbled.txt]
    spit $path [string map {"condition name cload value 5e-12" "condition name cload value 5pF"} \
        [slurp [file join $cases placeholder_predicted.txt]]]
    ::dsz::check::read_predicted $path
} -returnCodes error -match glob -result {*condition_garbled.txt:*}

test conditions-header {each condition becomes a parameter of the deck's header} -body {
    set folder [file join $work header]
    file mkdir $folder
    set corner [dict create name tt process tt temp 27 vdd 3.3]
    ::dsz::check::write_header [file join $folder header.spice] dsm_ota $corner lib.spice \
        [file join $root tests cases ota_placeholder.spice] {} {cload 1e-11 vcm 1.1}
    lsearch -all -inline -glob [split [slurp [file join $folder header.spice]] \n] .param*
} -result {{.param vdd=3.3} {.param cload=1e-11} {.param vcm=1.1}}

# gm read by the check against a finite difference of one unit
test hand-gm {M1's gm at tt as the check reads it equals 7 times one unit's finite-difference gm} -body {
    set folder [file join $work hand]
    file mkdir $folder
    set netlist [file join $root tests cases ota_placeholder.spice]
    set devices [::dsz::check::read_netlist $netlist dsm_ota]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set corner [dict create name tt process tt temp 27 vdd 3.3]
    ::dsz::check::write_header [file join $folder header.spice] dsm_ota $corner $library $netlist $devices {cload 5e-12}
    set outcome [::dsz::check::run_corners \
        [list tt $folder [file join $root benches ota_check.sp]] 1]
    if {[dict get $outcome tt] ne ""} {
        error [dict get $outcome tt]
    }
    set read [dict get [::dsz::check::read_simulation [file join $folder ngspice.log]] devices xm1 gm]

    # one finger of M1 at M1's terminal voltages, stepped 1 mV either side
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file join $cases hand_gm.sp] 2>@1} output]
    cd $previous
    if {$status || ![regexp -line {^hand unit_gm (\S+)$} $output -> unit] || [regexp {\mError\M} $output]} {
        error "hand_gm.sp did not run: $output"
    }
    set hand [expr {7 * $unit}]
    puts [format "hand check at tt: check reads gm %.5g S, 7 units give %.5g S" $read $hand]
    expr {abs($read / $hand - 1.0) < 0.02}
} -result 1

# whole runs
# One device record and one simulated device line of the held-phase cases
proc held_case {role sat gm ron {heldGds 1e-3} {heldName xmx}} {
    set record [dict create role $role sat $sat gm $gm headroom -1.0 ron $ron on 1]
    set prediction [dict create ops [dict create tt [dict create MX $record]] figures {}]
    set line [dict create id 1e-6 gm 1e-5 gmb 1e-6 gds 1e-5 vgs 1 vds 0.8 vsb 0 vdsat 0.1 m 1]
    set simulation [dict create devices [dict create xmx $line] \
        held [dict create $heldName [dict merge $line [dict create gds $heldGds]]] figures {}]
    return [::dsz::check::compare tt $prediction $simulation {} {}]
}

test held-switch {a closed switch is compared in the held phase, not at the regenerating bias} -body {
    lassign [held_case switch 0 0 1000] rows errors
    list [verdicts $rows] $errors [format %.3f [lindex $rows 0 4]]
} -result {{{MX ron} pass} {} 1000.000}

test held-switch-off-limit {a held-phase on-resistance 21% off fails} -body {
    lassign [held_case switch 0 0 1210] rows errors
    list [verdicts $rows] $errors
} -result {{{MX ron} fail} {}}

test held-switch-missing {a switch missing from the held phase fails} -body {
    lassign [held_case switch 0 0 1000 1e-3 xmother] rows errors
    list $rows $errors
} -result {{} {{tt: switch MX not found in the held phase of the simulation output}}}

test held-switch-not-railed {a closed switch whose gate rests off the rails is not compared} -body {
    set record [dict create role switch sat 0 gm 0 headroom -1.0 ron 1000 on 1 railed 0]
    set prediction [dict create ops [dict create tt [dict create MX $record]] figures {}]
    set line [dict create id 1e-6 gm 1e-5 gmb 1e-6 gds 1e-5 vgs 1 vds 0.8 vsb 0 vdsat 0.1 m 1]
    set simulation [dict create devices [dict create xmx $line] held [dict create xmx $line] figures {}]
    ::dsz::check::compare tt $prediction $simulation {} {}
} -result {{} {}}

test latch-gm {a latch device is compared on gm and has no headroom row} -body {
    lassign [held_case latch 0 1.19e-5 0] rows errors
    list [verdicts $rows] $errors
} -result {{{MX gm} pass} {}}

test latch-gm-limit {a latch device 21% off in gm fails} -body {
    lassign [held_case latch 0 1.21e-5 0] rows errors
    list [verdicts $rows] $errors
} -result {{{MX gm} fail} {}}

# One unit of a stack against its simulated current
proc stack_case {predicted simulated} {
    set record [dict create role mirror sat 0 stack MS id $predicted gm 1e-6 headroom 0.3]
    set prediction [dict create ops [dict create tt [dict create MS_1 $record]] figures {}]
    set line [dict create id $simulated gm 1e-5 gmb 1e-6 gds 1e-8 vgs 1 vds 0.2 vsb 0 vdsat 0.3 m 1]
    set simulation [dict create devices [dict create xms_1 $line] figures {}]
    return [::dsz::check::compare tt $prediction $simulation {} {}]
}

test stack-current {a stack unit is compared on its current, not on gm or headroom} -body {
    lassign [stack_case 3.0e-7 3.1e-7] rows errors
    list [verdicts $rows] $errors [lindex $rows 0 2]
} -result {{{MS_1 id} pass} {} id}

test stack-current-high {a stack unit predicted 21% above its current fails} -body {
    lassign [stack_case 1.21e-7 1.0e-7] rows errors
    verdicts $rows
} -result {{MS_1 id} fail}

test stack-current-low {a stack unit predicted 21% below its current fails} -body {
    lassign [stack_case 0.79e-7 1.0e-7] rows errors
    verdicts $rows
} -result {{MS_1 id} fail}

test stack-current-inside {a stack unit 19% off either way passes} -body {
    list [verdicts [lindex [stack_case 1.19e-7 1.0e-7] 0]] [verdicts [lindex [stack_case 0.81e-7 1.0e-7] 0]]
} -result {{{MS_1 id} pass} {{MS_1 id} pass}}

test stack-current-dead {a stack unit without simulated current fails} -body {
    lindex [stack_case 1.0e-7 0.0] 1
} -result {{tt: stack unit MS_1 has simulated current 0.0}}

test simulation-held-lines {held-phase device lines go apart from the regenerating bias} -body {
    set path [file join $work held_output.txt]
    set line "id 1e-06 gm 2e-05 gmb 1e-06 gds 3e-05 vgs 1 vds 0.8 vsb 0 vdsat 0.1 m 1"
    spit $path "op held xmr $line\nop device xmr [string map {3e-05 4e-05} $line]\ncheck done\n"
    set simulation [::dsz::check::read_simulation $path]
    list [dict get $simulation held xmr gds] [dict get $simulation devices xmr gds]
} -result {3e-05 4e-05}

test simulation-phase-garbled {a device line of an unknown phase fails} -body {
    set path [file join $work phase_output.txt]
    spit $path "op helt xmr id 1e-06 gm 2e-05 gmb 1e-06 gds 3e-05 vgs 1 vds 0.8 vsb 0 vdsat 0.1 m 1\ncheck done\n"
    catch {::dsz::check::read_simulation $path} message
    string match "*cannot parse*" $message
} -result 1

test run-missing-predicted {a block without predicted.txt fails before any simulation} -body {
    file mkdir [file join $work empty dsm_ota]
    lassign [run_check [list dsm_ota -build [file join $work empty]]] code output
    list $code [lindex [split [string trim $output] \n] end] \
        [string match "*predicted.txt: no such file*" $output]
} -result {1 {check-predict: 0 compared, 1 failed} 1}

test run-pass {the placeholder at ss_hot against a prediction within 20% passes} -body {
    set folder [file join $work pass dsm_ota]
    file mkdir $folder
    file copy -force [file join $root tests cases ota_placeholder.spice] [file join $folder dsm_ota.spice]
    file copy -force [file join $cases placeholder_predicted.txt] [file join $folder predicted.txt]
    lassign [run_check [list dsm_ota -build [file join $work pass] \
        -limits [file join $cases limits_ss_hot.toml]]] code output
    list $code [lindex [split [string trim $output] \n] end]
} -result {0 {check-predict: 39 compared, 0 failed}}

test run-fail {the same run with M1's predicted gm raised by 30% fails once} -body {
    set folder [file join $work fail dsm_ota]
    file mkdir $folder
    file copy -force [file join $root tests cases ota_placeholder.spice] [file join $folder dsm_ota.spice]
    set text [slurp [file join $cases placeholder_predicted.txt]]
    set text [string map {"device M1 role input sat 1 id 2.899e-06 gm 5.279e-05"
        "device M1 role input sat 1 id 2.899e-06 gm 6.239e-05"} $text]
    spit [file join $folder predicted.txt] $text
    lassign [run_check [list dsm_ota -build [file join $work fail] \
        -limits [file join $cases limits_ss_hot.toml]]] code output
    list $code [lindex [split [string trim $output] \n] end] \
        [regexp -line {^ss_hot\s+M1\s+gm\s+.*\s1\.[23]\d\d fail$} $output]
} -result {1 {check-predict: 39 compared, 1 failed} 1}

cleanupTests
