# Threshold mismatch table for one corner and device

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer mismatch.tcl]
source [file join $root tables pack.tcl]

set corners $::dsz::pack::corners
set devices {
    nfet_g5v0d10v5 {seed 100001 rail 0}
    pfet_g5v0d10v5 {seed 100002 rail 3.3}
}
set library $::dsz::pack::library
set deck tables/mismatch.sp

# Diode count, geometry and bias. The count must match the loop of tables/mismatch.sp.
set samples 200
set width 4
set length 2
set current 1e-6

proc usage {} {
    puts stderr "usage: tclsh tables/mismatch.tcl CORNER DEVICE"
    exit 2
}

# Read the gate-source magnitudes that the deck prints, one 'vgsN = VALUE' a line
proc readGates {path count} {
    if {![file isfile $path]} {
        error "$path: ngspice wrote no gate voltages"
    }
    set chan [open $path r]
    set lines [split [read -nonewline $chan] \n]
    close $chan
    set values {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {![regexp {^vgs(\d+) = (\S+)$} $line -> index value]
                || ![string is double -strict $value]} {
            error "$path:$lineNumber: unparsed line '$line'"
        }
        if {$index != $lineNumber} {
            error "$path:$lineNumber: sample $index out of order"
        }
        lappend values $value
    }
    if {[llength $values] != $count} {
        error "$path: [llength $values] gate voltages, expected $count"
    }
    return $values
}

# Read the command line
if {[llength $argv] != 2} usage
lassign $argv corner device
if {![dict exists $corners $corner]} {
    puts stderr "mismatch: unknown corner $corner (known: [dict keys $corners])"
    exit 1
}
if {![dict exists $devices $device]} {
    puts stderr "mismatch: unknown device $device (known: [dict keys $devices])"
    exit 1
}
lassign [dict get $corners $corner] base temp
set section ${base}_mm
set seed [dict get $devices $device seed]
set rail [dict get $devices $device rail]
set out [file join $root build tables $corner]
set run [file join $root build tables run $corner-$device-mismatch]
set label "mismatch $corner $device"

# Check the kit and the simulator
if {[catch {::dsz::pack::kitLibrary $library} libraryPath]} {
    puts stderr "$label: $libraryPath"
    exit 1
}

# Write the run folder's setup
file delete -force $run
file mkdir $run $out
set chan [open [file join $run setup.spice] w]
puts $chan "* $corner $device"
puts $chan ".lib \"$libraryPath\" $section"
puts $chan ".temp $temp"
puts $chan ".option seed=$seed"
puts $chan ".param rail = $rail"
close $chan

# Write the diodes with literal sizes and the diffusion of build.tcl. The NMOS
# source pushes its current into the gate, the PMOS source draws it out.
set kit "sky130_fd_pr__$device"
set area [format %.6g [expr {0.29 * $width}]]
set perimeter [format %.6g [expr {2 * ($width + 0.29)}]]
set chan [open [file join $run samples.spice] w]
for {set index 1} {$index <= $samples} {incr index} {
    if {$rail == 0} {
        puts $chan "i$index rail g$index dc $current"
    } else {
        puts $chan "i$index g$index 0 dc $current"
    }
    puts $chan "x$index g$index g$index rail rail $kit l=$length w=$width nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
}
close $chan

# Select the kit's hsa behaviour, as sign-off and the gm/ID tables do
set chan [open [file join $run .spiceinit] w]
puts $chan "set ngbehavior=hsa"
puts $chan "set ng_nomodcheck"
puts $chan "set num_threads=1"
close $chan

# Run ngspice with one thread
set env(OMP_NUM_THREADS) 1
puts "$label: ngspice $section at $temp C, seed $seed, in [file join build tables run $corner-$device-mismatch]"
set start [clock milliseconds]
set log [file join $run ngspice.log]
if {[catch {cd $run; exec ngspice -b [file join $root $deck] >& $log} message]} {
    puts stderr "$label: ngspice failed ($message), see $log"
    exit 1
}
cd $root
if {[catch {::dsz::pack::checkLog $log "mismatch finished"} message]} {
    puts stderr "$label: $message"
    exit 1
}
puts "$label: ngspice took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

# Work out the spread and the Pelgrom coefficient
if {[catch {readGates [file join $run gates.txt] $samples} gates]} {
    puts stderr "$label: $gates"
    exit 1
}
lassign [::dsz::mismatch::statistics $gates] mean sigma
set avt [expr {$sigma * sqrt($width * $length)}]
puts [format "%s: mean VGS %.4f V, sigma %.3f mV, avt %.3f mV um" $label $mean [expr {1e3 * $sigma}] [expr {1e3 * $avt}]]

# Write the table and read it back
set final [file join $out $device.mismatch]
set partial $final.partial
set chan [open $partial w]
puts $chan "dsz-mismatch 1"
puts $chan "device $device"
puts $chan "corner $corner"
puts $chan "section $section"
puts $chan "temp $temp"
puts $chan "deck $deck"
puts $chan "seed $seed"
puts $chan "samples $samples"
puts $chan "w $width"
puts $chan "l $length"
puts $chan "id [format %g $current]"
puts $chan [format "mean_vgs %.6g" $mean]
puts $chan [format "sigma_vgs %.6g" $sigma]
puts $chan [format "avt %.6g" $avt]
close $chan
if {[catch {::dsz::mismatch::read $partial} message]} {
    file delete $partial
    puts stderr "$label: written table does not read back: $message"
    exit 1
}

# Put the table in place
file rename -force $partial $final
puts "$label: wrote [string map [list $root/ {}] $final]"
file delete -force $run
