# gm/ID table build for one corner and device

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tables pack.tcl]
source [file join $root sizer table.tcl]

set corners $::dsz::pack::corners
set devices {nfet_g5v0d10v5 1 pfet_g5v0d10v5 -1}
set library $::dsz::pack::library

proc usage {} {
    puts stderr "usage: tclsh tables/build.tcl ?-tiny? ?-out DIR? CORNER DEVICE"
    exit 2
}

# Read the command line
set tiny 0
set out {}
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option]
    switch -- $option {
        -tiny {set tiny 1}
        -out {set argv [lassign $argv out]}
        default usage
    }
}
if {[llength $argv] != 2} usage
lassign $argv corner device
if {![dict exists $corners $corner]} {
    puts stderr "tables: unknown corner $corner (known: [dict keys $corners])"
    exit 1
}
if {![dict exists $devices $device]} {
    puts stderr "tables: unknown device $device (known: [dict keys $devices])"
    exit 1
}
lassign [dict get $corners $corner] section temp
if {$out eq {}} {
    set out [file join $root build tables $corner]
}
set name $corner-$device
if {$tiny} {
    append name -tiny
}
set run [file join $root build tables run $name]
set label "tables $corner $device"

# Check the kit and the simulator
if {[catch {::dsz::pack::kitLibrary $library} libraryPath]} {
    puts stderr "$label: $libraryPath"
    exit 1
}

# Write the run folder's setup
file delete -force $run
file mkdir $run $out
set kit "sky130_fd_pr__$device"
set chan [open [file join $run setup.spice] w]
puts $chan "* $corner $device"
puts $chan ".lib \"$libraryPath\" $section"
puts $chan ".temp $temp"
puts $chan ".param pol = [dict get $devices $device]"

# Write one subckt for every finger geometry of the full grid, with literal sizes.
# In hsa mode a size given by an expression can round below a bin edge of the
# kit's models and select the bin that a netlist with literal sizes does not use
# (at L 2 um the PMOS bin below the edge has no substrate current at all).
set fullGrid [::dsz::pack::grid 0]
foreach l [dict get $fullGrid l] {
    foreach wf [dict get $fullGrid wf] {

        # Magic's sky130 generator draws 0.29 um of source and drain diffusion beside
        # the gate of a g5v0d10v5 finger (found by a one-device extraction).
        set area [format %.6g [expr {0.29 * $wf}]]
        set perimeter [format %.6g [expr {2 * ($wf + 0.29)}]]
        puts $chan ".subckt finger_l[string map {. p} $l]_w$wf d g s b"
        puts $chan "xf d g s b $kit l=$l w=$wf nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
        puts $chan ".ends"
    }
}
close $chan

# Select the kit's hsa behaviour, as sign-off does, because only then do the
# BSIM4 cards give the substrate current behind gsub_w.
set chan [open [file join $run .spiceinit] w]
puts $chan "set ngbehavior=hsa"
puts $chan "set ng_nomodcheck"
puts $chan "set num_threads=1"
close $chan

# Run ngspice with one thread
set env(OMP_NUM_THREADS) 1
set command [list ngspice -b -D device=$device]
if {$tiny} {
    lappend command -D tiny
}
lappend command [file join $root tables sweep.sp]
puts "$label: ngspice $section at $temp C in [file join build tables run $name]"
set start [clock milliseconds]
set log [file join $run ngspice.log]
if {[catch {cd $run; exec {*}$command >& $log} message]} {
    puts stderr "$label: ngspice failed ($message), see $log"
    exit 1
}
cd $root
if {[catch {::dsz::pack::checkLog $log} message]} {
    puts stderr "$label: $message"
    exit 1
}
puts "$label: ngspice took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

# Pack the tables
set start [clock milliseconds]
set grid [::dsz::pack::grid $tiny]
set meta [dict create device $device corner $corner section $section temp $temp \
    deck tables/sweep.sp library $library]
set paths {}
foreach suffix {tbl stack.tbl noise.tbl stack.noise.tbl} {
    lappend paths [file join $out $device.$suffix.partial]
}
if {[catch {
    ::dsz::pack::sweeps [file join $run sweep.raw] $grid $device $meta \
        [lindex $paths 0] [lindex $paths 1]
    ::dsz::pack::noise [file join $run noise.raw] $grid $device $meta \
        [lindex $paths 2] [lindex $paths 3]
} message]} {
    file delete {*}$paths
    puts stderr "$label: $message"
    exit 1
}

# Read every table back
foreach path $paths {
    if {[catch {
        set handle [::dsz::table::open $path]
        set column [lindex [::dsz::table::info $handle columns] 0]
        ::dsz::table::curve $handle \
            [lindex [::dsz::table::info $handle l] end] [lindex [::dsz::table::info $handle wf] end] \
            [lindex [::dsz::table::info $handle vsb] end] [lindex [::dsz::table::info $handle vds] end] $column
        ::dsz::table::close $handle
    } message]} {
        file delete {*}$paths
        puts stderr "$label: written table does not read back: $message"
        exit 1
    }
}

# Put the tables in place together
foreach path $paths {
    set final [file rootname $path]
    file rename -force $path $final
    puts "$label: wrote [string map [list $root/ {}] $final] ([file size $final] bytes)"
}
puts "$label: packing took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
file delete -force $run
