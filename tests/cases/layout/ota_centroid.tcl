# OTA layout with a centroid input pair

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
cd $root
source [file join $root sizer dsz.tcl]

set cell dsm_ota
set pair {M1 M2}
set out [file join build centroid]

# Read the sized devices as the writer does
set block [::dsz::topo::load [file join blocks $cell topology.tcl]]
set sizes [::dsz::output::read_sizes [file join build $cell sizes.tcl]]

# Round the pair up to an even finger count
foreach name $pair {
    set fingers [dict get $sizes $name nf]
    if {$fingers % 2} {
        dict set sizes $name nf [incr fingers]
        ::dsz::say "centroid: $name rounded up to nf $fingers"
    }
}

# Mark the row that holds the pair
set rows {}
foreach row [::dsz::output::layout_rows $block $sizes] {
    if {[lindex $pair 0] in [dict get $row devices] && [lindex $pair 1] in [dict get $row devices]} {
        dict set row centroid $pair
    }
    lappend rows $row
}

# Write the netlist and layout script, then draw
file mkdir $out
::dsz::output::netlist [file join $out $cell.spice] $block $sizes
set plan [::dsz::layout::write [file join $out layout.tcl] $cell [dict get $block ports] \
    [::dsz::output::layout_devices $block $sizes] $rows]
set elapsed [::dsz::layout::run [file join $out layout.tcl] $cell]
::dsz::say [format "centroid: magic drew %s in %.1f s" $cell [expr {$elapsed / 1000.0}]]

# Report the group and the gate centroids of the plan
foreach row [dict get $plan rows] {
    if {[llength [dict get $row group]]} {
        ::dsz::say "centroid: group [dict get $row group]"
    }
}
foreach name $pair {
    set sumX 0.0
    set sumY 0.0
    set area 0.0
    dict for {finger entry} [dict get $plan devices] {
        if {[string match ${name}_f* $finger]} {
            set gate [expr {double([dict get $entry length]) * [dict get $entry width]}]
            set x [expr {[dict get $entry diffusionLeft] + [dict get $entry diffusionWidth] / 2.0}]
            set sumX [expr {$sumX + $gate * $x}]
            set sumY [expr {$sumY + $gate * [dict get $entry centre]}]
            set area [expr {$area + $gate}]
        }
    }
    ::dsz::say [format "centroid: %s gate centroid at %.3f %.3f um" $name \
        [expr {$sumX / $area / 1000.0}] [expr {$sumY / $area / 1000.0}]]
}
::dsz::say "centroid: outputs in $out, build/gds/$cell.gds and build/lef/$cell.lef"
