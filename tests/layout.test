# Layout writer tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sizer layout.tcl]
source [file join $root tests cases ota_placeholder_devices.tcl]
set work [file join $root build tests layout]
file mkdir $work

proc script_text {cell ports devices rows} {
    set path [file join $::work $cell.tcl]
    ::dsz::layout::write $path $cell $ports $devices $rows
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc refusal {ports devices rows} {
    if {[catch {::dsz::layout::write [file join $::work refused.tcl] refused $ports $devices $rows} message]} {
        return $message
    }
    return accepted
}

proc with_device {devices name key value} {
    lmap device $devices {
        if {[dict get $device name] eq $name} {
            dict set device $key $value
        }
        set device
    }
}

set pairPorts {vdd vss in out}
set pairDevices {
    {name MN type nfet L 0.5 wf 1 nf 2 d out g in s vss b vss}
    {name MP type pfet L 0.5 wf 2 nf 3 d out g in s vdd b vdd}
}
set pairRows {
    {type nfet devices MN}
    {type pfet devices MP}
}

# Script contents
test layout-1.1 {script begins with load and an empty box} -body {
    lrange [split [script_text dsm_ota $ports $devices $rows] \n] 0 1
} -result {{load dsm_ota} {box 0 0 0 0}}

test layout-1.2 {every device is drawn once by the kit generator at its size} -body {
    set text [script_text dsm_ota $ports $devices $rows]
    set missing {}
    foreach device $devices {
        set line [format {magic::gencell sky130::sky130_fd_pr__%s_g5v0d10v5 %s w %.3f l %.3f nf %d m 1 } \
            [dict get $device type] [dict get $device name] [dict get $device wf] \
            [dict get $device L] [dict get $device nf]]
        if {[llength [regexp -all -inline -line "^[string map {. \\.} $line]" $text]] != 1} {
            lappend missing [dict get $device name]
        }
    }
    list $missing [llength [regexp -all -inline -line {^magic::gencell } $text]]
} -result {{} 18}

test layout-1.3 {every port is labelled on metal in port order} -body {
    set text [script_text dsm_ota $ports $devices $rows]
    regexp -all -inline -line {^label (\S+) c metal3\nport make (\d+)$} $text
} -match glob -result {* vdd 1 * vss 2 * ibias 3 * inp 4 * inn 5 * out 6}

test layout-1.4 {script writes GDS and LEF and exits non-zero on error} -body {
    set text [script_text dsm_ota $ports $devices $rows]
    list [regexp -line {^gds write build/gds/dsm_ota\.gds$} $text] \
        [regexp -line {^lef write build/lef/dsm_ota\.lef$} $text] \
        [regexp -line {^    exit 1$} $text] \
        [regexp -line {^quit -noprompt$} $text]
} -result {1 1 1 1}

test layout-1.5 {substrate and n-well rings are drawn with an n-well} -body {
    set text [script_text dsm_ota $ports $devices $rows]
    list [llength [regexp -all -inline -line {^rect mvpsc } $text]] \
        [llength [regexp -all -inline -line {^rect mvnsc } $text]] \
        [llength [regexp -all -inline -line {^rect nwell } $text]]
} -result {4 4 1}

test layout-1.6 {ordinary inputs are accepted} -body {
    refusal $ports $devices $rows
} -result accepted

# Refused inputs
test layout-2.1 {unknown device type is refused} -body {
    refusal $ports [with_device $devices MB5 type nmos] $rows
} -match glob -result {*MB5 has unknown type "nmos"*}

test layout-2.2 {non-port net on one terminal is refused} -body {
    refusal $ports [with_device $devices MB6 d lonely] $rows
} -match glob -result {*net lonely is used only by MB6.d*}

test layout-2.3 {port on one terminal is accepted, the same net off the port list is refused} -body {
    list [refusal $ports $devices $rows] \
        [refusal [lsearch -all -inline -not $ports inp] $devices $rows]
} -match glob -result {accepted {*net inp is used only by M1.g*}}

test layout-2.4 {row naming an unknown device is refused} -body {
    refusal $ports $devices [lreplace $rows 1 1 {type nfet devices {MC1 MC2 MC9}}]
} -match glob -result {*row 1 names unknown device "MC9"*}

test layout-2.5 {device in no row is refused} -body {
    refusal $ports $devices [lreplace $rows 1 1 {type nfet devices {MC1}}]
} -match glob -result {*device MC2 is in no row*}

test layout-2.6 {device in two rows is refused} -body {
    refusal $ports $devices [lreplace $rows 1 1 {type nfet devices {MC1 MC2 MB5}}]
} -match glob -result {*MB5 is placed in rows 0 and 1*}

test layout-2.7 {device in a row of the other type is refused} -body {
    refusal $ports $devices [lreplace $rows 1 1 {type pfet devices {MC1 MC2}}]
} -match glob -result {*MC1 is a nfet in pfet row 1*}

test layout-2.8 {nfet body off the substrate is refused} -body {
    refusal $ports [with_device $devices MC1 b fl] $rows
} -match glob -result {*nfet MC1 has its body on fl*}

test layout-2.9 {pfet rows of one well with two bodies are refused} -body {
    refusal [linsert $ports end nw] [with_device $devices MB7 b nw] $rows
} -match glob -result {*share one n-well but have bodies on nw, vdd*}

test layout-2.10 {port connected to no device is refused} -body {
    refusal [linsert $ports end spare] $devices $rows
} -match glob -result {*port spare is connected to no device*}

test layout-2.11 {missing vss port is refused} -body {
    refusal {vdd in out} [with_device [with_device $pairDevices MN s vdd] MN b vss] $pairRows
} -match glob -result {*vss must be a port*}

test layout-2.12 {device without a gate net is refused} -body {
    refusal $ports [lmap device $devices {
        if {[dict get $device name] eq "M1"} {dict unset device g}
        set device
    }] $rows
} -match glob -result {*device entry 1 has no key g*}

test layout-2.13 {garbled device entry is refused} -body {
    refusal $ports [lreplace $devices 0 0 {name MTAIL type}] $rows
} -match glob -result {*device entry 0 is not a dictionary*}

test layout-2.14 {row without devices key is refused} -body {
    refusal $ports $devices [lreplace $rows 0 0 {type nfet}]
} -match glob -result {*row 0 has no key devices*}

test layout-2.15 {non-numeric length is refused} -body {
    refusal $ports [with_device $devices MB5 L eight] $rows
} -match glob -result {*L of MB5 must be a positive number*}

# Limits
test layout-3.1 {L just under the kit minimum is refused, at the minimum accepted} -body {
    list [refusal $pairPorts [with_device $pairDevices MN L 0.49] $pairRows] \
        [refusal $pairPorts [with_device $pairDevices MN L 0.5] $pairRows]
} -match glob -result {{*L of MN is 0.490 um, under the kit minimum*} accepted}

test layout-3.2 {wf just under the kit minimum is refused, at the minimum accepted} -body {
    list [refusal $pairPorts [with_device $pairDevices MP wf 0.41] $pairRows] \
        [refusal $pairPorts [with_device $pairDevices MP wf 0.42] $pairRows]
} -match glob -result {{*wf of MP is 0.410 um, under the kit minimum*} accepted}

test layout-3.3 {zero fingers are refused, one accepted} -body {
    list [refusal $pairPorts [with_device $pairDevices MN nf 0] $pairRows] \
        [refusal $pairPorts [with_device $pairDevices MN nf 1] $pairRows]
} -match glob -result {{*nf of MN must be a whole number*} accepted}

test layout-3.4 {length off the 10 nm grid is refused} -body {
    list [refusal $pairPorts [with_device $pairDevices MN L 0.505] $pairRows] \
        [refusal $pairPorts [with_device $pairDevices MN L 0.51] $pairRows]
} -match glob -result {{*L of MN of 0.505 um is not on the 10 nm grid*} accepted}

# Widest picks
test layout-4.1 {row height follows its widest device in either order} -body {
    set devicesBoth {
        {name MA type nfet L 1 wf 1 nf 1 d a g b s vss b vss}
        {name MB type nfet L 1 wf 4 nf 1 d b g a s vss b vss}
    }
    set first [::dsz::layout::write [file join $work order.tcl] order {vss a b} $devicesBoth {{type nfet devices {MA MB}}}]
    set second [::dsz::layout::write [file join $work order.tcl] order {vss a b} $devicesBoth {{type nfet devices {MB MA}}}]
    list [expr {[dict get $first rowPlaces] eq [dict get $second rowPlaces]}] \
        [dict get $first devices MA centre] [dict get $second devices MA centre]
} -result {1 5300 5300}

test layout-4.2 {ring width follows the widest row in either order} -body {
    set devicesBoth {
        {name MA type nfet L 1 wf 1 nf 1 d a g b s vss b vss}
        {name MB type nfet L 1 wf 1 nf 9 d b g a s vss b vss}
    }
    set rings {}
    foreach order {{MA MB} {MB MA}} {
        set rowsBoth [list [list type nfet devices [lindex $order 0]] [list type nfet devices [lindex $order 1]]]
        set plan [::dsz::layout::write [file join $work order.tcl] order {vss a b} $devicesBoth $rowsBoth]
        lappend rings [dict get [lindex [dict get $plan rings] 0] right]
    }
    set rings
} -result {14720 14720}

# Magic runs
test layout-5.1 {magic draws a two-device cell and writes GDS and LEF} -body {
    set pair [file join $work pair]
    file delete -force $pair
    ::dsz::layout::write [file join $pair layout.tcl] pair $pairPorts $pairDevices $pairRows
    set elapsed [::dsz::layout::run [file join $pair layout.tcl] pair $pair]
    puts [format "    magic drew pair in %.1f s" [expr {$elapsed / 1000.0}]]
    list [file size [file join $pair build gds pair.gds]] [file size [file join $pair build lef pair.lef]]
} -match regexp -result {[1-9][0-9]* [1-9][0-9]*}

test layout-5.2 {a generator that draws elsewhere than expected fails the run} -body {
    set pair [file join $work pair]
    set path [file join $pair layout.tcl]
    ::dsz::layout::write $path pair $pairPorts $pairDevices $pairRows
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -line {^(check_device MN mvndiff \{)[0-9.]+} $text {\199.000} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    catch {::dsz::layout::run $path pair $pair} message
    list [string match {*magic failed*MN: bbox is*} $message] [file exists [file join $pair build gds pair.gds]]
} -result {1 0}

test layout-5.3 {a missing script fails the run} -body {
    ::dsz::layout::run [file join $work nowhere.tcl] nowhere $work
} -returnCodes error -match glob -result {*no layout script*}

test layout-5.4 {a missing PDK_ROOT fails the run} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        ::dsz::layout::run [file join $work pair layout.tcl] pair [file join $work pair]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

cleanupTests
