# gm/ID table packer and build

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tables pack.tcl]
source [file join $root sizer table.tcl]
set scratch [file join $root build tests pack]
file delete -force $scratch
file mkdir $scratch

set device nfet_g5v0d10v5
set quantities {gm gds gmbs id vth vdsat cgg cgd cdd cgdo cgso capbd}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

proc progress {text} {
    puts "pack.test: $text"
    flush stdout
}

# Write a binary raw file as ngspice does; each plot is {plotname names rows}
proc writeRaw {path plots {skip {}} {extra {}} {cut 0}} {
    set chan [open $path wb]
    foreach plot $plots {
        lassign $plot plotname names rows
        set lines [list "Title: * test" "Date: today" "Command: ngspice-45" \
            "Plotname: $plotname" "Flags: real" "No. Variables: [llength $names]" \
            "No. Points: [llength $rows]" "Variables:"]
        set position 0
        foreach name $names {
            lappend lines "\t$position\t$name\tvoltage"
            incr position
        }
        lappend lines "Binary:"
        foreach line $lines {
            if {$skip ne {} && [string match $skip $line]} {
                continue
            }
            puts -nonewline $chan "$line\n"
            if {$extra ne {} && [string match "Flags:*" $line]} {
                puts -nonewline $chan "$extra\n"
            }
        }
        set data {}
        foreach row $rows {
            append data [binary format q* $row]
        }
        puts -nonewline $chan [string range $data 0 end-$cut]
    }
    close $chan
}

proc readAll {path} {
    set chan [open $path rb]
    set plots {}
    set number 0
    while {[set plot [::dsz::pack::nextPlot $chan $path [incr number]]] ne {}} {
        lappend plots $plot
    }
    close $chan
    return $plots
}

proc rawError {args} {
    set path [file join $::scratch broken.raw]
    writeRaw $path {{"DC transfer characteristic" {v(v-sweep) v(ds)} {{0 1} {0.3 1}}}} {*}$args
    if {[catch {readAll $path} message]} {
        return $message
    }
    return "read"
}

# Operating-point vectors of one instance: a dict of quantity -> value
proc deviceNames {inst} {
    set names {}
    foreach quantity $::quantities {
        set name [::dsz::pack::deviceVector $::device $inst $quantity]
        switch -- $quantity {
            id {set name "i($name)"}
            vth - vdsat {set name "v($name)"}
        }
        lappend names $name
    }
    return $names
}

# A small DC sweep raw file over the given VSB values at one VDS, with the
# substrate currents of the finger and its twin
proc sweepRaw {path vsbValues {options {}}} {
    set units [dict create \
        xl1w1 {gm 1e-4 gds 1e-6 gmbs 2e-5 id 1e-5 vth 0.8 vdsat 0.2 cgg 3e-15 cgd -1e-17 cdd 2e-17 cgdo 2e-16 cgso 2e-16 capbd 5e-16} \
        xk2w1u1 {gm 1e-4 gds 2e-6 gmbs 2e-5 id 1e-5 vth 0.8 vdsat 0.2 cgg 3e-14 cgd -1e-17 cdd 2e-17 cgdo 2e-16 cgso 2e-16 capbd 5e-16} \
        xk2w1u2 {gm 3e-4 gds 5e-6 gmbs 4e-5 id 1e-5 vth 0.9 vdsat 0.1 cgg 3e-14 cgd -2e-17 cdd 3e-17 cgdo 2e-16 cgso 2e-16 capbd 5e-16}]
    if {[dict exists $options zero]} {
        dict set units xl1w1 id 0.0
    }
    if {[dict exists $options nan]} {
        dict set units xk2w1u2 gm NaN
    }
    set substrate {xl1w1 2e-9 xt1w1 3e-9}
    if {[dict exists $options isub]} {
        set substrate [dict get $options isub]
    }
    set step 0.005
    if {[dict exists $options step]} {
        set step [dict get $options step]
    }
    set plots {}
    foreach vsb $vsbValues {
        set names {v(v-sweep) v(ds) v(dst) v(sb)}
        set row {}
        dict for {inst values} $units {
            if {[dict exists $options drop] && $inst eq [dict get $options drop]} {
                continue
            }
            lappend names {*}[deviceNames $inst]
            foreach quantity $::quantities {
                lappend row [dict get $values $quantity]
            }
        }
        dict for {inst value} $substrate {
            if {[dict exists $options drop] && $inst eq [dict get $options drop]} {
                continue
            }
            lappend names "i([::dsz::pack::deviceVector $::device $inst isub])"
            lappend row $value
        }
        set rows {}
        foreach vgs [expr {[dict exists $options vgs] ? [dict get $options vgs] : {0.0 0.3}}] {
            lappend rows [list $vgs 0.2 [expr {0.2 + $step}] $vsb {*}$row]
        }
        lappend plots [list "DC transfer characteristic" $names $rows]
    }
    writeRaw $path $plots
}

set grid [dict create vgs {0.0 0.3} vds {0.2} vsb {0 0.8} l {1} wf {1} k {2} kwf {1} unit_l 20 substep 0.005]
set meta [dict create device $device corner tt section tt temp 27 deck tables/sweep.sp \
    library sky130A/libs.tech/combined/sky130.lib.spice]

proc packError {args} {
    set raw [file join $::scratch sweep.raw]
    sweepRaw $raw {*}$args
    if {[catch {::dsz::pack::sweeps $raw $::grid $::device $::meta \
            [file join $::scratch finger.tbl] [file join $::scratch stack.tbl]} message]} {
        return $message
    }
    return "packed"
}

progress "reading raw files"

test pack-raw-1 {a good plot gives its names and values} -body {
    set path [file join $scratch good.raw]
    writeRaw $path {{"DC transfer characteristic" {v(v-sweep) i(@m.x1[id])} {{0 1e-6} {0.3 2e-6}}}
                    {"DC transfer characteristic" {v(v-sweep) i(@m.x1[id])} {{0 3e-6} {0.3 4e-6}}}}
    set plots [readAll $path]
    list [llength $plots] [dict keys [dict get [lindex $plots 0] index]] \
        [::dsz::pack::vector [lindex $plots 1] {@m.x1[id]} here]
} -result {2 {v(v-sweep) {@m.x1[id]}} {3e-6 4e-6}}

test pack-raw-2 {an unparsed header line is refused} -body {
    rawError {} "Offset: 12"
} -match glob -result "*broken.raw: plot 1, header line 6: unparsed line 'Offset: 12'"

test pack-raw-3 {a missing header line is refused} -body {
    rawError "Flags:*"
} -match glob -result "*broken.raw: plot 1: raw header has no flags line"

test pack-raw-4 {a missing variable line is refused} -body {
    rawError "*v(ds)*"
} -match glob -result "*broken.raw: plot 1, header line 10: unparsed variable line 'Binary:'"

test pack-raw-5 {data cut short is refused} -body {
    rawError {} {} 3
} -match glob -result "*broken.raw: truncated, plot 1 needs 32 bytes of data and has 29"

test pack-raw-6 {a plot with complex data is refused} -body {
    set path [file join $scratch complex.raw]
    set chan [open $path wb]
    puts -nonewline $chan "Title: t\nDate: d\nCommand: c\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\nBinary:\n[binary format q 1.0]"
    close $chan
    catch {readAll $path} message
    set message
} -match glob -result "*complex.raw: plot 1: flags 'complex', expected real"

progress "checking ngspice logs"

proc logResult {text} {
    set path [file join $::scratch ngspice.log]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    if {[catch {::dsz::pack::checkLog $path} message]} {
        return $message
    }
    return "clean"
}

set hsa "Note: Compatibility modes selected: hs a\n"

test pack-log-1 {a clean log in hsa mode that reaches the end} -body {
    logResult "${hsa}Circuit: x\noption SCALE: Scale is set to 1e-06 for instance and model parameters\nNo. of Data Rows : 133\nsweep finished\n"
} -result clean

test pack-log-2 {an error line fails with its line number} -body {
    logResult "${hsa}Circuit: x\nError: unknown subckt: finger_l2_w4\nsweep finished\n"
} -match glob -result "*ngspice.log:3: Error: unknown subckt: finger_l2_w4"

test pack-log-3 {a kit model warning fails too} -body {
    logResult "${hsa}Warning: Eta0 = -7.23487e-08 is negative.\nsweep finished\n"
} -match glob -result "*ngspice.log:2: Warning: Eta0 = -7.23487e-08 is negative."

test pack-log-4 {any other warning fails} -body {
    logResult "${hsa}Warning: singular matrix\nsweep finished\n"
} -match glob -result "*ngspice.log:2: Warning: singular matrix"

test pack-log-5 {a log that stops early fails} -body {
    logResult "${hsa}Circuit: x\n"
} -match glob -result "*ngspice.log: ngspice stopped before the end of its control script"

test pack-log-6 {a whole log without the hsa line fails} -body {
    logResult "Circuit: x\nNo. of Data Rows : 133\nsweep finished\n"
} -match glob -result "*ngspice.log: ngspice did not report 'Compatibility modes selected: hs a', so it ran without the kit's hsa behaviour"

test pack-log-7 {a log of a run without any compatibility mode fails} -body {
    logResult "Note: No compatibility mode selected!\nCircuit: x\nsweep finished\n"
} -match glob -result "*ngspice.log: ngspice did not report 'Compatibility modes selected: hs a'*"

test pack-log-8 {hs mode alone is not hsa} -body {
    logResult "Note: Compatibility modes selected: hs\nCircuit: x\nsweep finished\n"
} -match glob -result "*ngspice.log: ngspice did not report 'Compatibility modes selected: hs a'*"

progress "packing sweeps"

test pack-sweeps-1 {finger columns from one operating point} -body {
    set raw [file join $scratch sweep.raw]
    sweepRaw $raw {0 0.8}
    ::dsz::pack::sweeps $raw $grid $device $meta [file join $scratch finger.tbl] [file join $scratch stack.tbl]
    set handle [::dsz::table::open [file join $scratch finger.tbl]]
    set point [::dsz::table::at $handle 1 1 0.8 0.2 0.3]
    ::dsz::table::close $handle
    list [near [dict get $point id_w] 1e-5] [near [dict get $point gm_id] 10.0] \
        [near [dict get $point gmb_id] 2.0] [near [dict get $point gm_gds] 100.0] \
        [near [dict get $point cgg_w] 3.4e-15] [near [dict get $point cgd_w] 2.1e-16] \
        [near [dict get $point cdd_w] 5.2e-16] [near [dict get $point gsub_w] 2e-7]
} -result {1 1 1 1 1 1 1 1}

# Series pair seen from its ends, solved by hand for the bottom unit 1 and top unit 2
proc pair {gm1 gds1 gmb1 gm2 gds2 gmb2} {
    set sum [expr {$gds1 + $gm2 + $gmb2 + $gds2}]
    list [expr {$gm1 + $gds1 * ($gm2 - $gm1) / $sum}] \
        [expr {$gds1 * $gds2 / $sum}] \
        [expr {$gmb1 + $gds1 * ($gmb2 - $gmb1) / $sum}]
}

proc stackPoint {bottom top} {
    set ops {}
    foreach unit [list $bottom $top] {
        lassign $unit gm gds gmbs
        lappend ops [dict create gm $gm gds $gds gmbs $gmbs id 1e-5 vth 0.8 vdsat 0.2 \
            cgg 3e-14 cgd -1e-17 cdd 2e-17 cgdo 2e-16 cgso 2e-16 capbd 5e-16]
    }
    set ops [lmap op $ops {dict map {key value} $op {list $value}}]
    binary scan [::dsz::pack::stackColumns $ops 1 here] r* values
    return $values
}

test pack-stack-1 {a pair with the weaker unit at the source} -body {
    lassign [pair 1e-4 2e-6 2e-5 3e-4 5e-6 4e-5] gm gds gmb
    lassign [stackPoint {1e-4 2e-6 2e-5} {3e-4 5e-6 4e-5}] idw gmid gmbid gmgds
    list [near $gmid [expr {$gm / 1e-5}]] [near $gmbid [expr {$gmb / 1e-5}]] [near $gmgds [expr {$gm / $gds}]]
} -result {1 1 1}

test pack-stack-2 {the same pair with the stronger unit at the source} -body {
    lassign [pair 3e-4 5e-6 4e-5 1e-4 2e-6 2e-5] gm gds gmb
    lassign [stackPoint {3e-4 5e-6 4e-5} {1e-4 2e-6 2e-5}] idw gmid gmbid gmgds
    list [near $gmid [expr {$gm / 1e-5}]] [near $gmbid [expr {$gmb / 1e-5}]] [near $gmgds [expr {$gm / $gds}]] \
        [expr {abs($gmid - 10.11527) > 1.0}]
} -result {1 1 1 1}

test pack-stack-3 {stack table from the sweep, gate capacitance of both units} -body {
    set handle [::dsz::table::open [file join $scratch stack.tbl]]
    set point [::dsz::table::at $handle 2 1 0 0.2 0.0]
    set kind [::dsz::table::info $handle kind]
    ::dsz::table::close $handle
    lassign [pair 1e-4 2e-6 2e-5 3e-4 5e-6 4e-5] gm gds gmb
    list $kind [near [dict get $point gm_id] [expr {$gm / 1e-5}]] [near [dict get $point cgg_w] 6.08e-14] \
        [near [dict get $point vth] 0.8] [near [dict get $point cdd_w] 5.3e-16]
} -result {stack 1 1 1 1}

test pack-sweeps-2 {a sweep missing from the raw file} -body {
    packError {0}
} -match glob -result "*sweep.raw: 1 sweeps, the grid needs 2"

test pack-sweeps-3 {the same sweep twice} -body {
    packError {0 0}
} -match glob -result "*sweep.raw: plot 2: second sweep at VSB 0 VDS 0.2"

test pack-sweeps-4 {a sweep off the grid} -body {
    packError {0 0.5}
} -match glob -result "*sweep.raw: plot 2, VSB: value 0.5 is not on the axis (0 0.8)"

test pack-sweeps-5 {a missing instance} -body {
    packError {0 0.8} {drop xk2w1u2}
} -match glob -result "*sweep.raw: plot 1: no vector @m.xk2w1u2.xf.msky130_fd_pr__nfet_g5v0d10v5\\\[gm\\\]"

test pack-sweeps-6 {VGS rows that are not the grid's} -body {
    packError {0 0.8} {vgs {0.0 0.25}}
} -match glob -result "*sweep.raw: plot 1: VGS 0.25 where the grid has 0.3"

test pack-sweeps-7 {a zero drain current cannot give gm/ID} -body {
    packError {0 0.8} {zero 1}
} -match glob -result "*xl1w1: drain current 0.0 A or gds 1e-6 S is not positive"

test pack-sweeps-8 {a NaN from the simulator} -body {
    packError {0 0.8} {nan 1}
} -match glob -result "*sweep.raw: plot 1, stack k 2 WF 1: unit 2 gm is NaN at point 0"

# Substrate conductance of the finger from a raw file with the given currents and step
proc substrateResult {options} {
    set raw [file join $::scratch sweep.raw]
    set path [file join $::scratch substrate.tbl]
    sweepRaw $raw {0 0.8} $options
    if {[catch {::dsz::pack::sweeps $raw $::grid $::device $::meta \
            $path [file join $::scratch stack.tbl]} message]} {
        return $message
    }
    set handle [::dsz::table::open $path]
    set value [dict get [::dsz::table::at $handle 1 1 0 0.2 0.3] gsub_w]
    ::dsz::table::close $handle
    return $value
}

test pack-gsub-1 {PMOS substrate currents are negative and give the same conductance} -body {
    near [substrateResult {isub {xl1w1 -2e-9 xt1w1 -3e-9}}] 2e-7
} -result 1

test pack-gsub-2 {a twin current below the main one keeps its sign} -body {
    near [substrateResult {isub {xl1w1 3e-9 xt1w1 2e-9}}] -2e-7
} -result 1

test pack-gsub-3 {a twin step just inside the tolerance packs} -body {
    near [substrateResult {step 0.0050000005}] 2e-7
} -result 1

test pack-gsub-4 {a twin step just past the tolerance is refused} -body {
    substrateResult {step 0.005000002}
} -match glob -result "*sweep.raw: plot 1: twin drain at 0.205000002* V and main drain at 0.2 V are not 0.005 V apart"

test pack-gsub-5 {a raw file without the twin is refused} -body {
    substrateResult {drop xt1w1}
} -match glob -result "*sweep.raw: plot 1: no vector @m.xt1w1.xf.msky130_fd_pr__nfet_g5v0d10v5\\\[isub\\\]"

test pack-gsub-6 {a NaN twin current names the vector} -body {
    substrateResult {isub {xl1w1 2e-9 xt1w1 NaN}}
} -match glob -result "*sweep.raw: plot 1, xl1w1: unit 1 twin_isub is NaN at point 0"

test pack-float-1 {the largest float32 value passes} -body {
    binary scan [::dsz::pack::float32 {1.0 2.9e38 -2.9e38} here] r* values
    llength $values
} -result 3

test pack-float-2 {a value just past float32 is refused} -body {
    catch {::dsz::pack::float32 {1.0 3.1e38} here} message
    set message
} -result "here: row 1 holds 3.1e38, which float32 cannot store"

test pack-float-3 {a negative value just past float32 is refused} -body {
    catch {::dsz::pack::float32 {-3.1e38 1.0} here} message
    string match "here: * float32 cannot store" $message
} -result 1

test pack-noise-1 {a NaN noise density is refused} -body {
    set name "onoise.m.xl1w1.xf.msky130_fd_pr__nfet_g5v0d10v5.1overf"
    binary scan [binary format w 0x7ff8000000000000] q nan
    set plot [dict create index [dict create $name 0] values [list $nan] variables 1 points 1]
    catch {::dsz::pack::noiseDensity $plot nfet_g5v0d10v5 xl1w1 1overf here} message
    set message
} -result "here: onoise.m.xl1w1.xf.msky130_fd_pr__nfet_g5v0d10v5.1overf is NaN"

progress "running the build script"

proc build {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tables build.tcl] {*}$args 2>@1} output]
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    list $status [lindex $lines end]
}

test pack-build-1 {an unknown corner stops the build} -body {
    build nokit nfet_g5v0d10v5
} -match glob -result {1 {tables: unknown corner nokit *}}

test pack-build-2 {an unknown device stops the build} -body {
    build tt nokit_fet
} -match glob -result {1 {tables: unknown device nokit_fet *}}

test pack-build-3 {a kit without the model library stops the build} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $scratch
    set result [build -out $scratch tt nfet_g5v0d10v5]
    set env(PDK_ROOT) $saved
    set result
} -match glob -result {1 {tables tt nfet_g5v0d10v5: no model library $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}}

progress "rebuilding the tiny excerpt with ngspice"

test pack-build-4 {the tiny sweep rebuilds the committed excerpt} -body {
    set out [file join $scratch tiny]
    lassign [build -tiny -out $out tt nfet_g5v0d10v5] status last
    set differences 0
    foreach suffix {tbl stack.tbl noise.tbl stack.noise.tbl} {
        set built [::dsz::table::open [file join $out nfet_g5v0d10v5.$suffix]]
        set kept [::dsz::table::open [file join $root tests cases tables nfet_g5v0d10v5.$suffix]]
        foreach l [::dsz::table::info $kept l] {
            foreach wf [::dsz::table::info $kept wf] {
                foreach vsb [::dsz::table::info $kept vsb] {
                    foreach vds [::dsz::table::info $kept vds] {
                        foreach column [::dsz::table::info $kept columns] {
                            foreach a [::dsz::table::curve $built $l $wf $vsb $vds $column] \
                                    b [::dsz::table::curve $kept $l $wf $vsb $vds $column] {
                                if {![near $a $b 1e-4]} {
                                    incr differences
                                }
                            }
                        }
                    }
                }
            }
        }
        ::dsz::table::close $built
        ::dsz::table::close $kept
    }
    list $status $differences
} -result {0 0}

file delete -force $scratch
cleanupTests
