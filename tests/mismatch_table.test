# Threshold mismatch tables

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/mismatch.tcl

set cases [file join $root tests cases mismatch]
set scratch [file join $root build tests mismatch_table]
file delete -force $scratch
file mkdir $scratch

set corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
set devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
set library sky130A/libs.tech/combined/sky130.lib.spice
testConstraint builtTables [file isdirectory build/tables]

set good {
    {dsz-mismatch 1}
    {device nfet_g5v0d10v5}
    {corner tt}
    {section tt_mm}
    {temp 27}
    {deck tables/mismatch.sp}
    {seed 100001}
    {samples 200}
    {w 4}
    {l 2}
    {id 1e-06}
    {mean_vgs 0.8651}
    {sigma_vgs 0.003013}
    {avt 0.008523}
}

proc progress {text} {
    puts "mismatch_table.test: $text"
    flush stdout
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Write a case file from the good lines, one line replaced, dropped or appended
proc variant {name {line 0} {text {}}} {
    set lines $::good
    if {$line > [llength $lines]} {
        lappend lines $text
    } elseif {$line > 0 && $text eq "DROP"} {
        set lines [lreplace $lines $line-1 $line-1]
    } elseif {$line > 0} {
        lset lines $line-1 $text
    }
    set path [file join $::scratch $name.mismatch]
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
    return $path
}

proc readError {path} {
    if {[catch {::dsz::mismatch::read $path} message]} {
        return $message
    }
    return "read"
}

# Mean and sample standard deviation of a list
proc spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

proc pdkPath {relative} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) $relative]
    if {![file readable $path]} {
        error "no file \$PDK_ROOT/$relative"
    }
    return $path
}

# Kit's own threshold matching coefficient of a device, in V um
proc kitCoefficient {device} {
    set path [pdkPath sky130A/libs.tech/combined/continuous/models_global.spice]
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set pattern "^\\+\\s*sw_mm_vth0_sky130_fd_pr__$device\\s*=\\s*(\\S+)"
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        error "models_global.spice: no number for sw_mm_vth0_sky130_fd_pr__$device"
    }
    return $value
}

# Run one deck of tests/cases/mismatch in hsa mode and return its printed values
proc runDeck {deck folder header {samples {}}} {
    set folder [file join $::scratch $folder]
    file mkdir $folder
    set chan [open [file join $folder .spiceinit] w]
    puts $chan "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $chan
    set chan [open [file join $folder header.spice] w]
    puts $chan [join $header \n]
    close $chan
    if {$samples ne {}} {
        set chan [open [file join $folder samples.spice] w]
        puts $chan [join $samples \n]
        close $chan
    }
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file join $::cases $deck] 2>@1} output]
    cd $previous
    if {$status || [regexp -nocase {\merror\M|\mwarning\M} $output]
            || ![regexp -line {^Note: Compatibility modes selected: hs a$} $output]} {
        error "$deck did not run cleanly in hsa mode: $output"
    }
    set values {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {![string is double -strict $value]} {
            error "$deck: unparsed value in '$line'"
        }
        dict set values $name $value
    }
    return $values
}

progress "reading mismatch files"

test mismatch-read-1 {a good file gives its keys} -body {
    set fields [::dsz::mismatch::read [variant good]]
    list [dict get $fields device] [dict get $fields section] [dict get $fields seed] \
        [dict get $fields samples] [dict get $fields id] [dict get $fields avt] [dict size $fields]
} -result {nfet_g5v0d10v5 tt_mm 100001 200 1e-06 0.008523 13}

test mismatch-read-2 {a missing file names the path} -body {
    readError [file join $scratch absent.mismatch]
} -match glob -result "*absent.mismatch: no such mismatch table"

test mismatch-read-3 {a garbled number names the file and line} -body {
    readError [variant garbled 13 "sigma_vgs 0.0030x13"]
} -match glob -result "*garbled.mismatch:13: sigma_vgs '0.0030x13' is not a number"

test mismatch-read-4 {a missing key} -body {
    readError [variant missing 12 DROP]
} -match glob -result "*missing.mismatch: no mean_vgs line"

test mismatch-read-5 {a repeated key} -body {
    readError [variant repeated 15 "temp 125"]
} -match glob -result "*repeated.mismatch:15: second temp line"

test mismatch-read-6 {a wrong first line} -body {
    readError [variant foreign 1 "dsz-table 1"]
} -match glob -result "*foreign.mismatch:1: not a dsz-mismatch 1 file ('dsz-table 1')"

test mismatch-read-7 {a zero avt} -body {
    readError [variant zero 14 "avt 0"]
} -match glob -result "*zero.mismatch:14: avt 0 is not positive"

test mismatch-read-8 {a negative sigma_vgs} -body {
    readError [variant negative 13 "sigma_vgs -0.003013"]
} -match glob -result "*negative.mismatch:13: sigma_vgs -0.003013 is not positive"

test mismatch-read-9 {an unknown key} -body {
    readError [variant unknown 5 "colour blue"]
} -match glob -result "*unknown.mismatch:5: unknown key 'colour'"

test mismatch-read-10 {a seed that is not an integer} -body {
    readError [variant seed 7 "seed 1.5"]
} -match glob -result "*seed.mismatch:7: seed '1.5' is not an integer"

progress "threshold sigma of a gate area"

test mismatch-sigma-1 {8.2 mV um over 4 um by 2 um} -body {
    format %.4g [expr {1e3 * [::dsz::mismatch::sigma_vt 8.2e-3 4 2]}]
} -result 2.899

test mismatch-sigma-2 {total width times length, as the sizer passes it} -body {
    expr {[::dsz::mismatch::sigma_vt 8.2e-3 1.0 8] == [::dsz::mismatch::sigma_vt 8.2e-3 4 2]}
} -result 1

test mismatch-sigma-3 {a zero area is refused} -body {
    catch {::dsz::mismatch::sigma_vt 8.2e-3 0 2} message
    set message
} -match glob -result "sigma_vt: gate area 0 um x 2 um is not positive"

progress "checking the built mismatch tables"

test mismatch-built-1 {every corner and device has its table, from its own section and seed} -constraints builtTables -body {
    set wrong {}
    foreach corner $corners {
        foreach device $devices {
            set fields [::dsz::mismatch::read build/tables/$corner/$device.mismatch]
            set seed [expr {$device eq "nfet_g5v0d10v5" ? 100001 : 100002}]
            set want [list $device $corner [lindex [split $corner _] 0]_mm $seed 200 4 2]
            set have [list [dict get $fields device] [dict get $fields corner] [dict get $fields section] \
                [dict get $fields seed] [dict get $fields samples] [dict get $fields w] [dict get $fields l]]
            if {$have ne $want} {
                lappend wrong "$corner/$device: $have"
            }
        }
    }
    set wrong
} -result {}

test mismatch-built-2 {every avt lies within 20% of the kit's coefficient} -constraints builtTables -body {
    set wrong {}
    foreach device $devices {
        set kit [kitCoefficient $device]
        foreach corner $corners {
            set avt [dict get [::dsz::mismatch::read build/tables/$corner/$device.mismatch] avt]
            progress [format "%s %s: avt %.3f mV um, kit %.3f mV um" $corner $device [expr {1e3 * $avt}] [expr {1e3 * $kit}]]
            if {![near $avt $kit 0.2]} {
                lappend wrong "$corner/$device: $avt"
            }
        }
    }
    set wrong
} -result {}

progress "hand check of the tt NMOS coefficient"

# The fingers take the table run's seed and instance order, so each draws the
# same threshold offset as its diode there and only the conversion to current
# is checked.
proc handRun {} {
    set fields [::dsz::mismatch::read build/tables/tt/nfet_g5v0d10v5.mismatch]
    set library [pdkPath $::library]
    set vgs [dict get $fields mean_vgs]
    set offset [runDeck offset.sp offset [list ".lib \"$library\" tt" \
        ".temp [dict get $fields temp]" ".param vgs = $vgs"]]

    set area [format %.6g [expr {0.29 * [dict get $fields w]}]]
    set perimeter [format %.6g [expr {2 * ([dict get $fields w] + 0.29)}]]
    set samples {}
    for {set index 1} {$index <= [dict get $fields samples]} {incr index} {
        lappend samples "vd$index d d$index 0"
        lappend samples "x$index d$index g 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=[dict get $fields l] w=[dict get $fields w] nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
    }
    set printed [runDeck currents.sp currents [list ".lib \"$library\" [dict get $fields section]" \
        ".temp [dict get $fields temp]" ".option seed=[dict get $fields seed]" ".param vgs = $vgs"] $samples]
    set currents {}
    for {set index 1} {$index <= [dict get $fields samples]} {incr index} {
        if {![dict exists $printed id$index]} {
            error "currents.sp printed no id$index"
        }
        lappend currents [dict get $printed id$index]
    }
    if {[dict size $printed] != [dict get $fields samples]} {
        error "currents.sp printed [dict size $printed] values for [dict get $fields samples] fingers"
    }
    return [list $fields $offset $currents]
}

proc hand {} {
    if {![info exists ::hand]} {
        set ::hand [handRun]
    }
    return $::hand
}

test mismatch-hand-1 {a 1 mV gate offset moves ID by gm/ID times 1 mV within 5%} -constraints builtTables -body {
    lassign [hand] fields offset currents
    progress [format "VGS %.4f V: gm/ID %.3f 1/V, 1 mV step changes ID by %.4f%%" \
        [dict get $fields mean_vgs] [dict get $offset gm_id] [expr {100 * [dict get $offset step]}]]
    near [dict get $offset step] [expr {[dict get $offset gm_id] * 1e-3}] 0.05
} -result 1

test mismatch-hand-2 {sigma of ID/ID from avt, gm/ID and the area matches the 200 currents within 15%} -constraints builtTables -body {
    lassign [hand] fields offset currents
    lassign [spread $currents] mean sigma
    set predicted [expr {[dict get $offset gm_id] * [dict get $fields avt] / sqrt([dict get $fields w] * [dict get $fields l])}]
    progress [format "sigma ID/ID predicted %.4f, measured %.4f over %d fingers" $predicted [expr {$sigma / $mean}] [llength $currents]]
    near [expr {$sigma / $mean}] $predicted 0.15
} -result 1

if {![testConstraint builtTables]} {
    progress "no build/tables, so the built-table and hand checks were skipped (tests/all.tcl counts them as failures)"
}

cleanupTests
