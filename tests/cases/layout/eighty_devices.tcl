# Eighty-device bank with two long stacks

set ports {vdd vss ibn}

# Build mirror, cascode and load banks
set devices {}
lappend devices {name MN0 type nfet L 2 wf 2 nf 2 d ibn g ibn s vss b vss}
for {set k 1} {$k <= 20} {incr k} {
    lappend devices [list name MN$k type nfet L 2 wf 2 nf [expr {1 + $k % 2}] d o$k g ibn s vss b vss]
    lappend devices [list name MNC$k type nfet L 1 wf 2 nf 2 d c$k g ncas s o$k b vss]
    lappend devices [list name MP$k type pfet L 2 wf 2 nf [expr {1 + $k % 2}] d c$k g pb s vdd b vdd]
}
lappend devices {name MNB type nfet L 2 wf 2 nf 1 d pb g ibn s vss b vss}
lappend devices {name MPB1 type pfet L 2 wf 2 nf 1 d ncas g pb s vdd b vdd}
lappend devices {name MPB2 type pfet L 2 wf 2 nf 1 d ncas g pb s vdd b vdd}

# Chain the stack units in series
for {set k 1} {$k <= 8} {incr k} {
    set top [expr {$k == 1 ? "ncas" : "MNS_n[expr {$k - 1}]"}]
    set bottom [expr {$k == 8 ? "vss" : "MNS_n$k"}]
    lappend devices [list name MNS_$k type nfet L 20 wf 1 nf 3 d $top g ncas s $bottom b vss]
    set top [expr {$k == 1 ? "pb" : "MPS_n[expr {$k - 1}]"}]
    set bottom [expr {$k == 8 ? "vdd" : "MPS_n$k"}]
    lappend devices [list name MPS_$k type pfet L 20 wf 2 nf 3 d $top g pb s $bottom b vdd]
}

set rows [list \
    [list type nfet devices [lmap k {1 2 3 4 5 6 7 8} {set k MNS_$k}]] \
    [list type nfet devices [concat MN0 [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {set k MN$k}] MNB]] \
    [list type nfet devices [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {set k MNC$k}]] \
    [list type pfet devices [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {set k MP$k}]] \
    [list type pfet devices [concat [lmap k {1 2 3 4 5 6 7 8} {set k MPS_$k}] MPB1 MPB2]]]

# Write the netlist, layout script and views when called directly
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] .. .. ..]]
    source [file join $root sizer layout.tcl]
    set folder [file join $root build cases eighty]
    file mkdir $folder

    puts "writing $folder/eighty.spice"
    set lines [list "* eighty-device layout case" ".subckt eighty $ports"]
    foreach device $devices {
        dict with device {
            lappend lines "X$name $d $g $s $b sky130_fd_pr__${type}_g5v0d10v5 L=$L W=$wf nf=1 m=$nf"
        }
    }
    lappend lines ".ends eighty"
    set channel [open [file join $folder eighty.spice] w]
    puts $channel [join $lines \n]
    close $channel

    puts "writing $folder/layout.tcl"
    set plan [::dsz::layout::write [file join $folder layout.tcl] eighty $ports $devices $rows]
    puts "[llength $devices] devices folded into [llength [dict get $plan rows]] rows"
    puts "running magic"
    set elapsed [::dsz::layout::run [file join $folder layout.tcl] eighty $folder]
    puts [format "magic took %.1f s" [expr {$elapsed / 1000.0}]]
    set lef [open [file join $folder build lef eighty.lef]]
    set text [read $lef]
    close $lef
    if {[regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $text -> width height]} {
        puts [format "cell is %s um by %s um, %.0f um2" $width $height [expr {$width * $height}]]
    }
}
