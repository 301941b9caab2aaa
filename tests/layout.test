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

proc row_names {plan} {
    lmap row [dict get $plan rows] {dict get $row devices}
}

# Drawn length of every row, first device edge to last
proc row_lengths {plan} {
    lmap row [dict get $plan rows] {
        set names [dict get $row devices]
        expr {[dict get $plan devices [lindex $names end] right] - [dict get $plan devices [lindex $names 0] left]}
    }
}

proc track_nets {plan} {
    lsort -unique [lmap track [dict get $plan tracks] {dict get $track net}]
}

proc with_device {devices name key value} {
    lmap device $devices {
        if {[dict get $device name] eq $name} {
            dict set device $key $value
        }
        set device
    }
}

# Ports, devices and rows of a case file
proc load_case {name} {
    set child [interp create]
    $child eval [list source [file join $::root tests cases layout $name.tcl]]
    set values [lmap variable {ports devices rows} {$child eval [list set $variable]}]
    interp delete $child
    return $values
}

proc with_row {rows index key value} {
    set row [lindex $rows $index]
    dict set row $key $value
    lreplace $rows $index $index $row
}

# Gate-area centroid of the fingers of one device, nm
proc gate_centroid {plan device} {
    set area 0.0
    set sumX 0.0
    set sumY 0.0
    dict for {name entry} [dict get $plan devices] {
        if {[regexp "^${device}_f\\d+\$" $name]} {
            set gate [expr {double([dict get $entry length]) * [dict get $entry width]}]
            set x [expr {[dict get $entry diffusionLeft] + [dict get $entry diffusionWidth] / 2.0}]
            set area [expr {$area + $gate}]
            set sumX [expr {$sumX + $gate * $x}]
            set sumY [expr {$sumY + $gate * [dict get $entry centre]}]
        }
    }
    list [expr {$sumX / $area}] [expr {$sumY / $area}]
}

# Instance names that a GDS file carries as property 61 of its cell references
proc gds_instance_names {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set names {}
    set attribute {}
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}SuH4 length kind
        if {$length < 4} {
            error "$path: GDS record of length $length at byte $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch -- $kind {
            2b02 {binary scan $body S attribute}
            2c06 {
                if {$attribute == 61} {
                    lappend names [string trimright $body \0]
                }
            }
            0400 {break}
        }
        incr offset $length
    }
    return [lsort $names]
}

# Gate-area distance of each named device from the centre of all of them, nm
proc matched_offsets {plan names} {
    set sums [dict create]
    set all {0.0 0.0 0.0}
    dict for {name entry} [dict get $plan devices] {
        foreach device $names {
            if {![regexp "^${device}(_\\d+)?_f\\d+\$" $name]} {
                continue
            }
            set gate [expr {double([dict get $entry length]) * [dict get $entry width]}]
            set x [expr {[dict get $entry diffusionLeft] + [dict get $entry diffusionWidth] / 2.0}]
            set moment [list $gate [expr {$gate * $x}] [expr {$gate * [dict get $entry centre]}]]
            if {![dict exists $sums $device]} {
                dict set sums $device {0.0 0.0 0.0}
            }
            dict set sums $device [lmap a [dict get $sums $device] b $moment {expr {$a + $b}}]
            set all [lmap a $all b $moment {expr {$a + $b}}]
        }
    }
    lassign $all area sumX sumY
    lmap device $names {
        lassign [dict get $sums $device] deviceArea deviceX deviceY
        format %.2f [expr {hypot($deviceX / $deviceArea - $sumX / $area, $deviceY / $deviceArea - $sumY / $area)}]
    }
}

# Set a key on every unit of one stacked device
proc with_units {devices parent key value} {
    lmap device $devices {
        if {[dict get $device device] eq $parent} {
            dict set device $key $value
        }
        set device
    }
}

# Schematic of a case, one instance a unit with its fingers as m
proc case_netlist {path cell ports devices} {
    set lines [list "* $cell layout case" ".subckt $cell $ports"]
    foreach entry $devices {
        lassign [lmap key {name d g s b type L wf nf} {dict get $entry $key}] name d g s b type length width fingers
        lappend lines "X$name $d $g $s $b sky130_fd_pr__${type}_g5v0d10v5 L=$length W=$width nf=1 mult=$fingers m=$fingers"
    }
    lappend lines ".ends $cell"
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run layout/rules/drc_lvs.tcl, echoing its lines, and give its exit code and last line
proc drc_lvs {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root layout rules drc_lvs.tcl] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error "drc_lvs.tcl did not run: $output"
        }
        set code [lindex $errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    foreach line [split [string trimright $output \n] \n] {
        puts "    $line"
    }
    list $code [lindex [split [string trimright $output \n] \n] end]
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

# Three unrelated devices of 4.16 um each make a row of 14.08 um
set threePorts {vss in a b c}
set threeDevices {
    {name MA type nfet L 1 wf 1 nf 3 d a g in s vss b vss}
    {name MB type nfet L 1 wf 1 nf 3 d b g in s vss b vss}
    {name MC type nfet L 1 wf 1 nf 3 d c g in s vss b vss}
}

# A diode-connected stack of four 40.87 um units under a current source
set stackPorts {vdd vss bias}
set stackDevices {
    {name MS_1 type nfet L 20 wf 1 nf 2 d bias g bias s MS_n1 b vss}
    {name MS_2 type nfet L 20 wf 1 nf 2 d MS_n1 g bias s MS_n2 b vss}
    {name MS_3 type nfet L 20 wf 1 nf 2 d MS_n2 g bias s MS_n3 b vss}
    {name MS_4 type nfet L 20 wf 1 nf 2 d MS_n3 g bias s vss b vss}
    {name MP type pfet L 2 wf 2 nf 2 d bias g vss s vdd b vdd}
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

test layout-1.5 {substrate and n-well rings are drawn with an n-well, and tap bars across tall ones} -body {
    set text [script_text dsm_ota $ports $devices $rows]
    list [llength [regexp -all -inline -line {^rect mvpsc } $text]] \
        [llength [regexp -all -inline -line {^rect mvnsc } $text]] \
        [llength [regexp -all -inline -line {^rect nwell } $text]]
} -result {5 5 1}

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
} -result {1 4300 4300}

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
} -result {13920 13920}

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

# Row folding
test layout-6.1 {a row just past its limit folds into two rows within it} -body {
    set plan [::dsz::layout::write [file join $work fold.tcl] fold $threePorts $threeDevices \
        {{type nfet devices {MA MB MC} max_width 14.07}}]
    list [row_names $plan] [row_lengths $plan] [llength [dict get $plan rings]]
} -result {{{MA MB} MC} {9120 4160} 1}

test layout-6.2 {a row just under or at its limit stays whole} -body {
    lmap limit {14.09 14.08} {
        row_names [::dsz::layout::write [file join $work fold.tcl] fold $threePorts $threeDevices \
            [list [list type nfet devices {MA MB MC} max_width $limit]]]
    }
} -result {{{MA MB MC}} {{MA MB MC}}}

test layout-6.3 {rows without max_width take the trial limit that gives the smallest cell} -body {
    set stackRows {{type nfet devices {MS_1 MS_2 MS_3 MS_4}} {type pfet devices MP}}
    set plan [::dsz::layout::write [file join $work fold.tcl] fold $stackPorts $stackDevices $stackRows]
    set inputs [::dsz::layout::Inputs fold $stackPorts $stackDevices $stackRows]
    set areas [lmap limit {82540 124210 165880} {::dsz::layout::Area [::dsz::layout::Build $inputs $limit]}]
    list [dict get $plan limit] [row_names $plan] \
        [expr {[::dsz::layout::Area $plan] < [tcl::mathfunc::min {*}$areas]}]
} -result {72120 {MS_1 MS_2 MS_3 MS_4 MP} 1}

test layout-6.4 {the smallest plan is picked in either order, the later one on a tie} -body {
    set small {rings {} columns {} tracks {{left 0 right 10000 y 1000}}}
    set large {rings {} columns {} tracks {{left 0 right 10010 y 1000}}}
    set same {rings {} columns {} tracks {{left 10 right 10010 y 1000}}}
    lmap plans [list [list $small $large] [list $large $small] [list $small $same]] {
        expr {[::dsz::layout::Smallest $plans] eq $small ? "small" : "other"}
    }
} -result {small small other}

test layout-6.5 {a series chain that fits a row of its own starts one rather than break} -body {
    set devicesChain [linsert [lrange $stackDevices 0 3] 0 {name MX type nfet L 20 wf 1 nf 2 d bias g bias s vss b vss}]
    row_names [::dsz::layout::write [file join $work fold.tcl] fold $stackPorts [linsert $devicesChain end [lindex $stackDevices 4]] \
        {{type nfet devices {MX MS_1 MS_2 MS_3 MS_4} max_width 200} {type pfet devices MP}}]
} -result {MX {MS_1 MS_2 MS_3 MS_4} MP}

test layout-6.6 {a chain longer than its limit breaks between units, in order} -body {
    row_names [::dsz::layout::write [file join $work fold.tcl] fold $stackPorts $stackDevices \
        {{type nfet devices {MS_1 MS_2 MS_3 MS_4} max_width 90} {type pfet devices MP}}]
} -result {{MS_1 MS_2} {MS_3 MS_4} MP}

test layout-6.7 {a device wider than its limit stands alone in its row} -body {
    row_names [::dsz::layout::write [file join $work fold.tcl] fold $threePorts $threeDevices \
        {{type nfet devices {MA MB MC} max_width 4}}]
} -result {MA MB MC}

test layout-6.8 {garbled or missing max_width values are refused} -body {
    lmap limit {wide 0 -20 120.005 {}} {
        refusal $threePorts $threeDevices [list [list type nfet devices {MA MB MC} max_width $limit]]
    }
} -match glob -result {{*max_width of row 0 must be a positive number*} {*max_width of row 0 must be a positive number*} {*max_width of row 0 must be a positive number*} {*max_width of row 0 of 120.005 um is not on the 10 nm grid*} {*max_width of row 0 must be a positive number*}}

test layout-6.9 {the eighty-device case folds every row within its limit and places every device once} -body {
    set child [interp create]
    $child eval [list source [file join $root tests cases layout eighty_devices.tcl]]
    set plan [::dsz::layout::write [file join $work eighty.tcl] eighty \
        [$child eval {set ports}] [$child eval {set devices}] [$child eval {set rows}]]
    interp delete $child
    set placed [concat {*}[row_names $plan]]
    list [llength $placed] [llength [lsort -unique $placed]] \
        [expr {[tcl::mathfunc::max {*}[row_lengths $plan]] <= [dict get $plan limit]}] [llength [dict get $plan rings]]
} -result {80 80 1 2}

# Rings and tap bars
test layout-7.1 {each ring closes round its own widest row, in either order} -body {
    set devicesTwo [concat $threeDevices {
        {name MP1 type pfet L 1 wf 2 nf 1 d a g in s vdd b vdd}
        {name MP2 type pfet L 1 wf 2 nf 9 d b g in s vdd b vdd}
    }]
    lmap order {{MA {MB MC} MP1 MP2} {{MB MC} MA MP2 MP1}} {
        set plan [::dsz::layout::write [file join $work rings.tcl] rings [linsert $threePorts 0 vdd] $devicesTwo [list \
            [list type nfet devices [lindex $order 0]] [list type nfet devices [lindex $order 1]] \
            [list type pfet devices [lindex $order 2]] [list type pfet devices [lindex $order 3]]]]
        lmap ring [dict get $plan rings] {dict get $ring right}
    }
} -result {{11140 13920} {11140 13920}}

test layout-7.2 {a ring makes room for a riser past the end of its widest row} -body {
    set plan [::dsz::layout::write [file join $work stack.tcl] stack $stackPorts $stackDevices \
        {{type nfet devices {MS_1 MS_2} max_width 90} {type nfet devices {MS_3 MS_4}} {type pfet devices MP}}]
    set riser [dict get $plan devices MS_2 riser]
    list [dict get $plan devices MS_2 right] $riser [dict get [lindex [dict get $plan rings] 0] right]
} -result {83550 84050 85290}

test layout-7.3 {a tap bar is added just past the tap reach and not at it} -body {
    set stackRows {{type nfet devices {MS_1 MS_2} max_width 90} {type nfet devices {MS_3 MS_4}} {type pfet devices MP}}
    set saved $::dsz::layout::tapReach
    try {
        set ::dsz::layout::tapReach 100000
        set plan [::dsz::layout::write [file join $work stack.tcl] stack $stackPorts $stackDevices $stackRows]
        set ring [lindex [dict get $plan rings] 0]
        set reach [expr {[dict get $plan devices MS_3 centre] + 500 - [dict get $ring bottom] - $::dsz::layout::ringWidth}]
        set bars {}
        foreach value [list [expr {$reach - 10}] $reach] {
            set ::dsz::layout::tapReach $value
            set plan [::dsz::layout::write [file join $work stack.tcl] stack $stackPorts $stackDevices $stackRows]
            lappend bars [llength [dict get [lindex [dict get $plan rings] 0] bars]]
        }
    } finally {
        set ::dsz::layout::tapReach $saved
    }
    set bars
} -result {1 0}

# Series joins
test layout-8.1 {series neighbours in a row are joined on metal1 and their net gets no track} -body {
    set stackRows {{type nfet devices {MS_1 MS_2 MS_3 MS_4} max_width 200} {type pfet devices MP}}
    set plan [::dsz::layout::write [file join $work stack.tcl] stack $stackPorts $stackDevices $stackRows]
    set text [script_text stack $stackPorts $stackDevices $stackRows]
    list [lsearch -all -inline -glob [track_nets $plan] MS_n*] [dict get $plan devices MS_1 joined] \
        [dict get $plan devices MS_2 joined] [dict get $plan devices MS_4 joined] [dict get $plan devices MS_2 barLeft] \
        [regexp -line {^rect m1 42\.710 } $text]
} -result {{} s {d s} d 43110 1}

test layout-8.2 {a stack folded over two rows joins through a riser and needs no side column} -body {
    set plan [::dsz::layout::write [file join $work stack.tcl] stack $stackPorts $stackDevices \
        {{type nfet devices {MS_1 MS_2 MS_3 MS_4} max_width 90} {type pfet devices MP}}]
    set channels {}
    foreach track [dict get $plan tracks] {
        if {[dict get $track net] eq "MS_n2"} {
            lappend channels [dict get $track channel]
        }
    }
    list $channels [dict exists [dict get $plan columns] MS_n2] [dict get $plan devices MS_2 joined] \
        [dict exists [dict get $plan devices MS_2] riser]
} -result {1 0 d 1}

test layout-8.3 {a series net with a third terminal is left on its track} -body {
    set devicesTapped [linsert $stackDevices end {name MT type nfet L 1 wf 1 nf 1 d bias g MS_n1 s vss b vss}]
    set plan [::dsz::layout::write [file join $work stack.tcl] stack $stackPorts $devicesTapped \
        {{type nfet devices {MS_1 MS_2 MS_3 MS_4 MT} max_width 200} {type pfet devices MP}}]
    list [expr {"MS_n1" in [track_nets $plan]}] [dict get $plan devices MS_1 joined] [dict get $plan devices MS_2 joined]
} -result {1 {} s}

test layout-8.4 {magic draws a folded stack with a join, risers and a tap bar} -body {
    set stack [file join $work stack]
    file delete -force $stack
    set saved $::dsz::layout::tapReach
    try {
        set ::dsz::layout::tapReach 10000
        set plan [::dsz::layout::write [file join $stack layout.tcl] stack $stackPorts $stackDevices \
            {{type nfet devices {MS_1 MS_2} max_width 90} {type nfet devices {MS_3 MS_4} max_width 45} {type pfet devices MP}}]
    } finally {
        set ::dsz::layout::tapReach $saved
    }
    set elapsed [::dsz::layout::run [file join $stack layout.tcl] stack $stack]
    puts [format "    magic drew stack in %.1f s" [expr {$elapsed / 1000.0}]]
    list [dict get $plan devices MS_2 joined] [dict exists [dict get $plan devices MS_3] riser] \
        [llength [dict get [lindex [dict get $plan rings] 0] bars]] \
        [expr {[file size [file join $stack build gds stack.gds]] > 0}]
} -result {d 1 1 1}

# Common-centroid pairs
lassign [load_case centroid_pair] centroidPorts centroidDevices centroidRows

test layout-9.1 {a centroid row is drawn as single fingers in ABBA order between two dummies} -body {
    set plan [::dsz::layout::write [file join $work centroid.tcl] centroid $centroidPorts $centroidDevices $centroidRows]
    set text [script_text centroid $centroidPorts $centroidDevices $centroidRows]
    set drawn [regexp -all -inline -line {^magic::gencell \S+ (\S+) w 2\.000 l 1\.000 nf 1 } $text]
    list [row_names $plan] [lsort [lmap {line name} $drawn {set name}]] \
        [dict exists [dict get $plan devices] MA] [dict exists [dict get $plan devices] MLB]
} -result {{{MT MA_dummyL MA_f1 MB_f1 MB_f2 MA_f2 MA_dummyR} {MLA_dummyL MLA_f1 MLB_f1 MLB_f2 MLA_f2 MLA_dummyR}} {MA_dummyL MA_dummyR MA_f1 MA_f2 MB_f1 MB_f2 MLA_dummyL MLA_dummyR MLA_f1 MLA_f2 MLB_f1 MLB_f2} 0 0}

test layout-9.2 {fingers keep their device's nets and dummies tie every terminal to the well supply} -body {
    set plan [::dsz::layout::write [file join $work centroid.tcl] centroid $centroidPorts $centroidDevices $centroidRows]
    lmap name {MA_f2 MB_f1 MA_dummyL MA_dummyR MLA_dummyL MLA_dummyR} {
        set entry [dict get $plan devices $name]
        list [dict get $entry type] [dict get $entry length] [dict get $entry width] [dict get $entry fingers] \
            [dict get $entry d] [dict get $entry g] [dict get $entry s] [dict get $entry b]
    }
} -result {{nfet 1000 2000 1 outn inp tail vss} {nfet 1000 2000 1 outp inn tail vss} {nfet 1000 2000 1 vss vss vss vss} {nfet 1000 2000 1 vss vss vss vss} {pfet 1000 2000 1 vdd vdd vdd vdd} {pfet 1000 2000 1 vdd vdd vdd vdd}}

test layout-9.3 {the two gate centroids coincide with the pair named in either order} -body {
    set devicesFour [with_device [with_device $centroidDevices MA nf 4] MB nf 4]
    lmap pair {{MA MB} {MB MA}} {
        set plan [::dsz::layout::write [file join $work centroid.tcl] centroid $centroidPorts $devicesFour \
            [with_row $centroidRows 0 centroid $pair]]
        lassign [gate_centroid $plan MA] ax ay
        lassign [gate_centroid $plan MB] bx by
        list [lindex [row_names $plan] 0] [expr {abs($ax - $bx) < 5 && abs($ay - $by) < 5}]
    }
} -result {{{MT MA_dummyL MA_f1 MB_f1 MB_f2 MA_f2 MA_f3 MB_f3 MB_f4 MA_f4 MA_dummyR} 1} {{MT MB_dummyL MB_f1 MA_f1 MA_f2 MB_f2 MB_f3 MA_f3 MA_f4 MB_f4 MB_dummyR} 1}}

test layout-9.4 {the group takes the place of whichever of the pair the row lists first} -body {
    set plan [::dsz::layout::write [file join $work centroid.tcl] centroid $centroidPorts $centroidDevices \
        [with_row $centroidRows 0 devices {MB MT MA}]]
    lindex [row_names $plan] 0
} -result {MA_dummyL MA_f1 MB_f1 MB_f2 MA_f2 MA_dummyR MT}

test layout-9.5 {odd finger counts are refused and even ones accepted} -body {
    lmap fingers {1 2 3} {
        refusal $centroidPorts [with_device [with_device $centroidDevices MA nf $fingers] MB nf $fingers] $centroidRows
    }
} -match glob -result {{*row 0: centroid devices MA and MB have an odd nf of 1*} accepted {*row 0: centroid devices MA and MB have an odd nf of 3*}}

test layout-9.6 {unequal finger counts are refused in either order} -body {
    list [refusal $centroidPorts [with_device $centroidDevices MB nf 4] $centroidRows] \
        [refusal $centroidPorts [with_device $centroidDevices MA nf 4] $centroidRows]
} -match glob -result {{*row 0: centroid devices MA and MB have nf 2 and 4, which must be equal*} {*row 0: centroid devices MA and MB have nf 4 and 2, which must be equal*}}

test layout-9.7 {unequal L or wf is refused in either order} -body {
    list [refusal $centroidPorts [with_device $centroidDevices MB L 1.01] $centroidRows] \
        [refusal $centroidPorts [with_device $centroidDevices MA L 1.01] $centroidRows] \
        [refusal $centroidPorts [with_device $centroidDevices MLB wf 2.01] $centroidRows] \
        [refusal $centroidPorts [with_device $centroidDevices MLA wf 2.01] $centroidRows]
} -match glob -result {{*row 0: centroid devices MA and MB have L 1.000 and 1.010*} {*row 0: centroid devices MA and MB have L 1.010 and 1.000*} {*row 1: centroid devices MLA and MLB have wf 2.000 and 2.010*} {*row 1: centroid devices MLA and MLB have wf 2.010 and 2.000*}}

test layout-9.8 {a centroid naming an unknown device, one of another row or one device twice is refused} -body {
    list [refusal $centroidPorts $centroidDevices [with_row $centroidRows 0 centroid {MA MZ}]] \
        [refusal $centroidPorts $centroidDevices [with_row $centroidRows 0 centroid {MA MLA}]] \
        [refusal $centroidPorts $centroidDevices [with_row $centroidRows 0 centroid {MA MA}]]
} -match glob -result {{*row 0: centroid names unknown device "MZ"*} {*row 0: centroid device MLA is not in the row*} {*row 0: centroid names MA twice*}}

test layout-9.9 {a garbled or wrongly sized centroid list is refused} -body {
    lmap pair [list {} MA {MA MB MT} "\{MA MB"] {
        string match {*row 0: centroid must name two devices, got "*} \
            [refusal $centroidPorts $centroidDevices [with_row $centroidRows 0 centroid $pair]]
    }
} -result {1 1 1 1}

test layout-9.10 {a finger that would take the name of a device is refused} -body {
    refusal [linsert $centroidPorts end spare] [linsert $centroidDevices end {name MA_f2 type nfet L 1 wf 2 nf 1 d spare g bias s vss b vss}] \
        [with_row $centroidRows 0 devices {MT MA MB MA_f2}]
} -match glob -result {*row 0: centroid finger MA_f2 has the name of a device*}

# Six cells of 3.68 um with 0.8 um gaps make a group of 26.08 um, and a row of 30.56 um with MT
test layout-9.11 {a row folds beside its centroid group just past its limit, never through it} -body {
    lmap limit {30.56 30.55 10} {
        set plan [::dsz::layout::write [file join $work centroid.tcl] centroid $centroidPorts $centroidDevices \
            [with_row $centroidRows 0 max_width $limit]]
        lmap row [lrange [dict get $plan rows] 0 end-1] {llength [dict get $row devices]}
    }
} -result {7 {1 6} {1 6}}

test layout-9.12 {magic draws a centroid case, and the GDS names every finger and dummy} -body {
    set pairDir [file join $work centroid]
    file delete -force $pairDir
    ::dsz::layout::write [file join $pairDir layout.tcl] centroid $centroidPorts $centroidDevices $centroidRows
    set elapsed [::dsz::layout::run [file join $pairDir layout.tcl] centroid $pairDir]
    puts [format "    magic drew centroid in %.1f s" [expr {$elapsed / 1000.0}]]
    set names [gds_instance_names [file join $pairDir build gds centroid.gds]]
    lsearch -all -inline -regexp $names {_(f\d+|dummy[LR])$}
} -result {MA_dummyL MA_dummyR MA_f1 MA_f2 MB_f1 MB_f2 MLA_dummyL MLA_dummyR MLA_f1 MLA_f2 MLB_f1 MLB_f2}

# Interdigitated stacks
lassign [load_case stack_mirror] mirrorPorts mirrorDevices mirrorRows

test layout-10.1 {interdigitated units become single-finger columns, one a stack, between dummies} -body {
    set plan [::dsz::layout::write [file join $work mirror.tcl] mirror $mirrorPorts $mirrorDevices $mirrorRows]
    list [row_names $plan] [dict exists [dict get $plan devices] MA_1] [dict exists [dict get $plan devices] MP1_2]
} -result {{{MA_dummyL1 MA_3_f1 MB_3_f1 MC_3_f1 MB_3_f2 MA_3_f2 MA_dummyR1} {MA_dummyL2 MA_2_f1 MB_2_f1 MC_2_f1 MB_2_f2 MA_2_f2 MA_dummyR2} {MA_dummyL3 MA_1_f1 MB_1_f1 MC_1_f1 MB_1_f2 MA_1_f2 MA_dummyR3} {MP0_dummyL1 MP1_2_f1 MP0_2_f1 MP1_2_f2 MP1_2_f3 MP0_dummyR1} {MP0_dummyL2 MP1_1_f1 MP0_1_f1 MP1_1_f2 MP1_1_f3 MP0_dummyR2}} 0 0}

test layout-10.2 {a stack keeps its units' nets and sizes in one column, source end at the bottom} -body {
    set plan [::dsz::layout::write [file join $work mirror.tcl] mirror $mirrorPorts $mirrorDevices $mirrorRows]
    set cells [lmap name {MA_1_f2 MA_2_f2 MA_3_f2} {dict get $plan devices $name}]
    list [lmap entry $cells {
        lmap key {type length width fingers d g s b} {dict get $entry $key}
    }] [llength [lsort -unique [lmap entry $cells {dict get $entry left}]]] \
        [expr {[lsort -integer -decreasing [lmap entry $cells {dict get $entry centre}]] eq [lmap entry $cells {dict get $entry centre}]}]
} -result {{{nfet 4000 1000 1 ibias ibias MA_n1 vss} {nfet 4000 1000 1 MA_n1 ibias MA_n2 vss} {nfet 4000 1000 1 MA_n2 ibias vss vss}} 1 1}

test layout-10.3 {the dummies at both ends of every row take the unit size and tie every terminal to the well supply} -body {
    set plan [::dsz::layout::write [file join $work mirror.tcl] mirror $mirrorPorts $mirrorDevices $mirrorRows]
    lsort -unique [concat {*}[lmap row [dict get $plan rows] {
        lmap name [list [lindex [dict get $row devices] 0] [lindex [dict get $row devices] end]] {
            set entry [dict get $plan devices $name]
            list [regexp {_dummy[LR]\d+$} $name] {*}[lmap key {type length width fingers d g s b} {dict get $entry $key}]
        }
    }]]
} -result {{1 nfet 4000 1000 1 vss vss vss vss} {1 pfet 2000 2000 1 vdd vdd vdd vdd}}

test layout-10.4 {even counts and the centre stack sit at the group centre, with the statement in either order} -body {
    lmap order {{MA MB MC} {MC MB MA}} {
        set plan [::dsz::layout::write [file join $work mirror.tcl] mirror $mirrorPorts $mirrorDevices \
            [with_row $mirrorRows 0 interdigitate $order]]
        list [matched_offsets $plan {MA MB MC}] [matched_offsets $plan {MP0 MP1}]
    }
} -result {{{0.00 0.00 0.00} {2240.00 746.67}} {{0.00 0.00 0.00} {2240.00 746.67}}}

test layout-10.5 {the devices of fewest stacks take the innermost slots and the rest stay centred} -body {
    set devicesOdd [with_units [with_units [with_units $mirrorDevices MA nf 3] MB nf 1] MC nf 2]
    set plan [::dsz::layout::write [file join $work mirror.tcl] mirror $mirrorPorts $devicesOdd $mirrorRows]
    list [lindex [row_names $plan] 0] [matched_offsets $plan {MA MB MC}]
} -result {{MA_dummyL1 MA_3_f1 MC_3_f1 MB_3_f1 MA_3_f2 MC_3_f2 MA_3_f3 MA_dummyR1} {896.67 2690.00 0.00}}

# Seven cells of 4.58 um with 0.8 um gaps make the NMOS group 36.86 um wide
test layout-10.6 {a group just past its limit folds into bands of odd size round a centre slot} -body {
    lmap limit {36.86 36.85} {
        set plan [::dsz::layout::write [file join $work mirror.tcl] mirror $mirrorPorts $mirrorDevices \
            [with_row $mirrorRows 0 max_width $limit]]
        set group [lrange [dict get $plan rows] 0 end-2]
        list [llength $group] [lsort -unique [lrange [row_lengths $plan] 0 end-2]] [matched_offsets $plan {MA MB MC}] \
            [lmap row [lrange $group 3 5] {lindex [dict get $row devices] 2}]
    }
} -result {{3 36860 {0.00 0.00 0.00} {}} {9 26100 {0.00 0.00 0.00} {MC_3_f1 MC_2_f1 MC_1_f1}}}

test layout-10.7 {the rows of a folded group sit at one pitch} -body {
    set plan [::dsz::layout::write [file join $work mirror.tcl] mirror $mirrorPorts $mirrorDevices \
        [with_row $mirrorRows 0 max_width 36.85]]
    set centres [lmap row [lrange [dict get $plan rows] 0 8] {dict get $plan devices [lindex [dict get $row devices] 0] centre}]
    llength [lsort -unique [lmap low [lrange $centres 0 end-1] high [lrange $centres 1 end] {expr {$high - $low}}]]
} -result 1

# Six PMOS cells of 3.68 um make a group of 26.08 um
test layout-10.8 {an even group just past its limit folds into two bands, the lone stack innermost} -body {
    lmap limit {26.08 26.07} {
        set plan [::dsz::layout::write [file join $work mirror.tcl] mirror $mirrorPorts $mirrorDevices \
            [with_row $mirrorRows 1 max_width $limit]]
        list [lsearch -all -inline [lmap row [row_names $plan] {string match MP0_dummyL* [lindex $row 0]}] 1] \
            [matched_offsets $plan {MP0 MP1}]
    }
} -result {{{1 1} {2240.00 746.67}} {{1 1 1 1} {7602.49 2534.16}}}

test layout-10.9 {the nets between units meet on one track in the channel between them, with no side column} -body {
    set plan [::dsz::layout::write [file join $work mirror.tcl] mirror $mirrorPorts $mirrorDevices $mirrorRows]
    set channels {}
    foreach track [dict get $plan tracks] {
        if {[string match *_n* [dict get $track net]]} {
            dict lappend channels [dict get $track net] [dict get $track channel]
        }
    }
    list $channels [lsearch -all -inline [dict keys [dict get $plan columns]] *_n*]
} -result {{MA_n2 1 MB_n2 1 MC_n2 1 MA_n1 2 MB_n1 2 MC_n1 2 MP0_n1 4 MP1_n1 4} {}}

test layout-10.10 {unequal L or wf is refused in either order} -body {
    list [refusal $mirrorPorts [with_units $mirrorDevices MB L 4.01] $mirrorRows] \
        [refusal $mirrorPorts [with_units $mirrorDevices MA L 4.01] $mirrorRows] \
        [refusal $mirrorPorts [with_units $mirrorDevices MP1 wf 2.01] $mirrorRows] \
        [refusal $mirrorPorts [with_units $mirrorDevices MP0 wf 2.01] $mirrorRows]
} -match glob -result {{*row 0: interdigitated devices MA and MB have L 4.000 and 4.010, which must be equal} {*row 0: interdigitated devices MA and MB have L 4.010 and 4.000, which must be equal} {*row 1: interdigitated devices MP0 and MP1 have wf 2.000 and 2.010, which must be equal} {*row 1: interdigitated devices MP0 and MP1 have wf 2.010 and 2.000, which must be equal}}

test layout-10.11 {unequal numbers of units in series are refused in either order} -body {
    set shorter [lrange $mirrorDevices 0 8]
    lset shorter 7 [dict replace [lindex $shorter 7] s vss]
    set shorter [concat [lreplace $shorter 8 8] [lrange $mirrorDevices 9 end]]
    set rowsShort [with_row $mirrorRows 0 devices {MA_1 MA_2 MA_3 MB_1 MB_2 MB_3 MC_1 MC_2}]
    list [refusal $mirrorPorts $shorter $rowsShort] \
        [refusal $mirrorPorts $shorter [with_row $rowsShort 0 interdigitate {MC MA MB}]]
} -match glob -result {{*row 0: interdigitated devices MA and MC have 3 and 2 units in series, which must be equal} {*row 0: interdigitated devices MC and MA have 2 and 3 units in series, which must be equal}}

test layout-10.12 {units of one device with unequal finger counts are refused} -body {
    refusal $mirrorPorts [with_device $mirrorDevices MB_2 nf 3] $mirrorRows
} -match glob -result {*row 0: units MB_1 and MB_2 of MB have nf 2 and 3, which must be equal}

test layout-10.13 {units out of order or with a net that another device taps are refused} -body {
    list [refusal $mirrorPorts $mirrorDevices [with_row $mirrorRows 0 devices {MA_2 MA_1 MA_3 MB_1 MB_2 MB_3 MC_1 MC_2 MC_3}]] \
        [refusal $mirrorPorts [linsert $mirrorDevices end {name MT type nfet L 1 wf 1 nf 1 d out1 g MA_n1 s vss b vss}] \
            [linsert $mirrorRows end {type nfet devices MT}]]
} -match glob -result {{*row 0: units MA_2 and MA_1 of MA are not joined in series by a net of their own} {*row 0: units MA_1 and MA_2 of MA are not joined in series by a net of their own}}

test layout-10.14 {a statement naming an unknown device, a device of another row or leaving one out is refused} -body {
    list [refusal $mirrorPorts $mirrorDevices [with_row $mirrorRows 0 interdigitate {MA MB MC MZ}]] \
        [refusal $mirrorPorts $mirrorDevices [with_row $mirrorRows 0 interdigitate {MA MB MC MP0}]] \
        [refusal $mirrorPorts $mirrorDevices [with_row $mirrorRows 0 interdigitate {MA MB}]]
} -match glob -result {{*row 0: interdigitate names unknown device "MZ"} {*row 0: interdigitated device MP0 is not in the row} {*row 0: device MC is in the row but not interdigitated}}

test layout-10.15 {a statement of one device, a device twice or a garbled list is refused} -body {
    list [refusal $mirrorPorts $mirrorDevices [with_row $mirrorRows 0 interdigitate MA]] \
        [refusal $mirrorPorts $mirrorDevices [with_row $mirrorRows 0 interdigitate {MA MB MC MA}]] \
        [string match {*row 0: interdigitate must name at least two devices, got "?MA MB"} \
            [refusal $mirrorPorts $mirrorDevices [with_row $mirrorRows 0 interdigitate "\{MA MB"]]]
} -match glob -result {{*row 0: interdigitate must name at least two devices, got "MA"} {*row 0: interdigitate names a device twice in "MA MB MC MA"} 1}

test layout-10.16 {a row with a centroid pair and interdigitated stacks is refused} -body {
    refusal $mirrorPorts $mirrorDevices [with_row $mirrorRows 0 centroid {MA_1 MB_1}]
} -match glob -result {*row 0: a row takes a centroid pair or interdigitated stacks, not both}

test layout-10.17 {a device with the name of a dummy is refused} -body {
    refusal [linsert $mirrorPorts end spare] [linsert $mirrorDevices end {name MA_dummyR2 type nfet L 1 wf 1 nf 1 d spare g ibias s vss b vss}] \
        [linsert $mirrorRows end {type nfet devices MA_dummyR2}]
} -match glob -result {*row 0: dummy MA_dummyR2 has the name of a device}

test layout-10.18 {magic draws the case in one band and folded, and both are clean and match their schematic} -body {
    set results {}
    foreach {name limit} {mirror {} mirror_folded 36.85} {
        set folder [file join $work $name]
        file delete -force $folder
        set rowsDrawn [expr {$limit eq "" ? $mirrorRows : [with_row $mirrorRows 0 max_width $limit]}]
        ::dsz::layout::write [file join $folder layout.tcl] mirror $mirrorPorts $mirrorDevices $rowsDrawn
        case_netlist [file join $folder mirror.spice] mirror $mirrorPorts $mirrorDevices
        set elapsed [::dsz::layout::run [file join $folder layout.tcl] mirror $folder]
        puts [format "    magic drew $name in %.1f s" [expr {$elapsed / 1000.0}]]
        lappend results [drc_lvs [file join $folder build gds mirror.gds] mirror [file join $folder mirror.spice] \
            --work [file join $folder check]]
    }
    set results
} -result {{0 {drc_lvs: mirror: 0 DRC errors, LVS match (Circuits match uniquely.)}} {0 {drc_lvs: mirror: 0 DRC errors, LVS match (Circuits match uniquely.)}}}

# DRC and LVS script, on the case drawn above
set mirrorFolder [file join $work mirror]
set mirrorGds [file join $mirrorFolder build gds mirror.gds]
set mirrorSpice [file join $mirrorFolder mirror.spice]

test layout-11.1 {a missing, a garbled or a cell-less input fails the check} -body {
    set text [file join $work garbled.gds]
    set channel [open $text w]
    puts $channel "this is not a layout"
    close $channel
    list [drc_lvs [file join $work nowhere.gds] mirror $mirrorSpice] \
        [drc_lvs $text mirror $mirrorSpice] \
        [drc_lvs $mirrorGds other $mirrorSpice] \
        [drc_lvs $mirrorGds mirror [file join $work nowhere.spice]]
} -match glob -result {{1 {drc_lvs: cannot read *nowhere.gds}} {1 {drc_lvs: * is not a GDS file}} {1 {drc_lvs: *mirror.spice has no subcircuit other}} {1 {drc_lvs: cannot read *nowhere.spice}}}

test layout-11.2 {a schematic with one size 20% off fails LVS on its property} -body {
    set channel [open $mirrorSpice]
    set text [read $channel]
    close $channel
    set wider [file join $work mirror_wider.spice]
    set channel [open $wider w]
    puts -nonewline $channel [regsub -all -line {^(XMB_\d .*) W=1 } $text {\1 W=1.2 }]
    close $channel
    drc_lvs $mirrorGds mirror $wider --work [file join $work mirror_wider]
} -result {1 {drc_lvs: mirror: 0 DRC errors, LVS mismatch (Circuits match uniquely. Property errors were found.)}}

test layout-11.3 {one metal1 patch under the minimum width and area fails DRC} -body {
    set folder [file join $work mirror_patch]
    file delete -force $folder
    set path [file join $folder layout.tcl]
    ::dsz::layout::write $path mirror $mirrorPorts $mirrorDevices $mirrorRows
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list "# Write GDS and LEF\n" "rect m1 -5.000 -5.000 -4.900 -4.900\n# Write GDS and LEF\n"] $text]
    close $channel
    ::dsz::layout::run $path mirror $folder
    lassign [drc_lvs [file join $folder build gds mirror.gds] mirror $mirrorSpice --work [file join $folder check]] code last
    list $code [regexp {: [1-9]\d* DRC errors, LVS match} $last]
} -result {1 1}

test layout-11.4 {wrong arguments are refused} -body {
    list [drc_lvs] [drc_lvs $mirrorGds mirror $mirrorSpice --depth 2]
} -match glob -result {{2 {usage: *}} {1 {drc_lvs: unknown option --depth}}}

cleanupTests
