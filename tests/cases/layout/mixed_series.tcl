# Series chains of unequal widths and finger counts

set ports {vdd vss bias out}

set devices {
    {name MA type nfet L 1 wf 1 nf 1 d bias g bias s na b vss}
    {name MB type nfet L 1 wf 4 nf 2 d na g bias s nb b vss}
    {name MC type nfet L 1 wf 2 nf 3 d nb g bias s nc b vss}
    {name MD type nfet L 0.5 wf 10 nf 2 d nc g bias s vss b vss}
    {name ME type nfet L 2 wf 10 nf 1 d out g bias s ne b vss}
    {name MF type nfet L 2 wf 1 nf 4 d ne g bias s vss b vss}
    {name MP type pfet L 2 wf 2 nf 2 d bias g out s pa b vdd}
    {name MQ type pfet L 2 wf 4 nf 1 d pa g out s vdd b vdd}
    {name MR type pfet L 1 wf 2 nf 1 d out g out s vdd b vdd}
}

set rows {
    {type nfet devices {MA MB MC MD}}
    {type nfet devices {ME MF}}
    {type pfet devices {MP MQ MR}}
}

# Write the netlist, layout script and views when called directly
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] .. .. ..]]
    source [file join $root sizer layout.tcl]
    set folder [file join $root build cases mixed]
    file mkdir $folder

    puts "writing $folder/mixed.spice"
    set lines [list "* mixed series layout case" ".subckt mixed $ports"]
    foreach device $devices {
        dict with device {
            lappend lines "X$name $d $g $s $b sky130_fd_pr__${type}_g5v0d10v5 L=$L W=$wf nf=1 m=$nf"
        }
    }
    lappend lines ".ends mixed"
    set channel [open [file join $folder mixed.spice] w]
    puts $channel [join $lines \n]
    close $channel

    puts "writing $folder/layout.tcl"
    set plan [::dsz::layout::write [file join $folder layout.tcl] mixed $ports $devices $rows]
    set joins 0
    dict for {name entry} [dict get $plan devices] {
        incr joins [llength [dict get $entry joined]]
    }
    puts "[expr {$joins / 2}] series joins on metal1"
    puts "running magic"
    set elapsed [::dsz::layout::run [file join $folder layout.tcl] mixed $folder]
    puts [format "magic took %.1f s" [expr {$elapsed / 1000.0}]]
}
