# Tests of check-provenance

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source sizer/dsz.tcl
source sizer/check_provenance.tcl

set blocks tests/cases/sizer/blocks
set limits tests/cases/sizer/limits.toml
set work build/tests/provenance
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Size mirrortest into a folder and write its netlist beside the prediction
proc size_mirror {out {tables ""}} {
    set command [list [info nameofexecutable] sizer/size.tcl mirrortest --blocks $::blocks \
        --limits $::limits --out $out]
    if {$tables ne ""} {
        lappend command --tables $tables
    }
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    if {$status} {
        return -code error "sizer failed on mirrortest"
    }
    set block [::dsz::topo::load [file join $::blocks mirrortest topology.tcl]]
    set sizes [::dsz::output::read_sizes [file join $out mirrortest sizes.tcl]]
    ::dsz::output::netlist [file join $out mirrortest mirrortest.spice] $block $sizes
}

# Run the check in its own tclsh and return the exit code and the output
proc run_check {build args} {
    set status [catch {exec [info nameofexecutable] sizer/check_provenance.tcl mirrortest \
        --build $build {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code -1
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts $output
    return [list $code [lindex [split $output \n] end] $output]
}

# A copy of the clean outputs with one file edited by a command prefix
proc variant {name file edit} {
    set folder [file join $::work $name]
    foreach part {predicted.txt mirrortest.spice} {
        set text [slurp [file join $::work clean mirrortest $part]]
        if {$part eq $file} {
            set text [{*}$edit $text]
        }
        spit [file join $folder mirrortest $part] $text
    }
    return $folder
}

# Replace one field of one device's size record
proc set_field {device key value text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "size device $device *" $line]} {
            set line [regsub "(\\m$key )\\S+" $line "\\1$value"]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc field {text device key} {
    foreach line [split $text \n] {
        if {[string match "size device $device *" $line]} {
            return [dict get [lrange $line 1 end] $key]
        }
    }
    error "no size record of $device"
}

# Re-derived rows of a build against a table folder, keyed by device
proc derived_rows {build tables} {
    set records [::dsz::provenance::read_predicted [file join $build mirrortest predicted.txt]]
    set instances [::dsz::provenance::read_netlist [file join $build mirrortest mirrortest.spice] mirrortest]
    lassign [::dsz::provenance::compare $records $instances $tables] rows errors
    ::dsz::provenance::close_tables
    set result [dict create]
    foreach row $rows {
        dict set result [dict get $row device] $row
    }
    return $result
}

# interpolation
puts "interpolation between unequal rows"

test between-rising {a rising pair gives the value a quarter of the way up} -body {
    ::dsz::provenance::between 2.0 3.0 0.25
} -result 2.25

test between-falling {a falling pair gives the value a quarter of the way down} -body {
    ::dsz::provenance::between 3.0 2.0 0.25
} -result 2.75

test placement-rising {2.25 lies a quarter of the way from 2 to 3} -body {
    ::dsz::provenance::placement 2.0 3.0 2.25
} -result 0.25

test placement-falling {2.25 lies three quarters of the way from 3 to 2} -body {
    ::dsz::provenance::placement 3.0 2.0 2.25
} -result 0.75

test placement-gmid-hand {gm/ID 14 between rows of 15.2 and 13.8 and its ID/W by hand} -body {
    set weight [::dsz::provenance::placement 15.2 13.8 14.0]
    set idw [::dsz::provenance::between 4e-8 6e-8 $weight]
    list [format %.6f $weight] [format %.6e $idw] [format %.5f [expr {2.75e-6 / $idw}]]
} -result {0.857143 5.714286e-08 48.12500}

test placement-equal-rows {equal rows cannot be inverted} -body {
    ::dsz::provenance::placement 14.0 14.0 14.0
} -returnCodes error -match glob -result {rows 14.0 and 14.0 are equal*}

test fingers-rounding {gm/ID widths round to the nearest finger and at least one, switch widths round up} -body {
    list [::dsz::provenance::fingers gmid 0.536 2] [::dsz::provenance::fingers gmid 5.1 2] \
        [::dsz::provenance::fingers gmid 4.9 2] [::dsz::provenance::fingers ron 4.01 2] \
        [::dsz::provenance::fingers ron 4.0 2]
} -result {1 3 2 3 2}

# a clean sizer run
puts "sizing mirrortest"
size_mirror [file join $work clean]
set clean [slurp [file join $work clean mirrortest predicted.txt]]

test clean-passes {a clean mirrortest run passes} -body {
    lrange [run_check [file join $work clean]] 0 1
} -result {0 {check-provenance: 2 compared, 0 failed}}

# weight and width limits
puts "edited weights and widths"
set weight [field $clean MN1 weight]

test weight-past-limit {a weight moved by 0.006 either way fails} -body {
    lmap step {0.006 -0.006} {
        set name weight[expr {$step > 0 ? "up" : "down"}]6
        lindex [run_check [variant $name predicted.txt \
            [list set_field MN1 weight [expr {$weight + $step}]]]] 1
    }
} -result {{check-provenance: 2 compared, 1 failed} {check-provenance: 2 compared, 1 failed}}

test weight-inside-limit {a weight moved by 0.004 either way passes} -body {
    lmap step {0.004 -0.004} {
        set name weight[expr {$step > 0 ? "up" : "down"}]4
        lindex [run_check [variant $name predicted.txt \
            [list set_field MN1 weight [expr {$weight + $step}]]]] 0
    }
} -result {0 0}

set exact [field $clean MN2 exact]

test width-past-limit {an exact width 0.6% high or low fails} -body {
    lmap factor {1.006 0.994} {
        lindex [run_check [variant width$factor predicted.txt \
            [list set_field MN2 exact [expr {$exact * $factor}]]]] 1
    }
} -result {{check-provenance: 2 compared, 1 failed} {check-provenance: 2 compared, 1 failed}}

test width-inside-limit {an exact width 0.4% high or low passes} -body {
    lmap factor {1.004 0.996} {
        lindex [run_check [variant width$factor predicted.txt \
            [list set_field MN2 exact [expr {$exact * $factor}]]]] 0
    }
} -result {0 0}

test width-message {the failing width is named with its deviation} -body {
    set output [lindex [run_check [file join $work width1.006]] 2]
    regexp {MN2: exact width [0-9.]+ um disagrees with the table rows, which give [0-9.]+ um \(\+0\.60%\)} $output
} -result 1

# finger counts and the netlist
puts "finger counts and the netlist"

test nf-changed {a finger count that the re-derived width does not give fails} -body {
    set folder [variant nf predicted.txt {apply {text {
        set_field MN2 W 10 [set_field MN2 nf 5 $text]
    }}}]
    set output [lindex [run_check $folder] 2]
    list [regexp {MN2: nf 5 differs from 4} $output] [regexp {XMN2 has m=4 where nf is 5} $output]
} -result {1 1}

test netlist-m-changed {a netlist m changed from the recorded nf fails} -body {
    set folder [variant netlist_m mirrortest.spice {apply {text {
        regsub {(XMN2 [^\n]* m=)4} $text {\15}
    }}}]
    lassign [run_check $folder] code last output
    list $code $last [regexp {instance XMN2 has m=5 where nf is 4} $output]
} -result {1 {check-provenance: 2 compared, 1 failed} 1}

test netlist-w-changed {a netlist W other than the finger width fails} -body {
    set folder [variant netlist_w mirrortest.spice {apply {text {
        regsub {(XMN1 [^\n]* W=)2 } $text {\14 }
    }}}]
    lassign [run_check $folder] code last output
    list $code $last [regexp {instance XMN1 has W=4 where wf is 2} $output]
} -result {1 {check-provenance: 2 compared, 1 failed} 1}

test netlist-extra-device {a netlist device with no size record fails} -body {
    set folder [variant netlist_extra mirrortest.spice {apply {text {
        regsub {\.ends} $text "XMN3 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1\n.ends"
    }}}]
    lassign [run_check $folder] code last output
    list $code $last [regexp {error: netlist device XMN3 has no size record} $output]
} -result {1 {check-provenance: 3 compared, 1 failed} 1}

test netlist-missing-device {a size record whose instance is not in the netlist fails} -body {
    set folder [variant netlist_short mirrortest.spice {apply {text {
        regsub {XMN1 [^\n]*\n} $text {}
    }}}]
    lassign [run_check $folder] code last output
    list $code [regexp {instance XMN1 is missing from the netlist} $output]
} -result {1 1}

# unreadable inputs
puts "missing and garbled inputs"

test predicted-missing {a missing predicted.txt fails} -body {
    file mkdir [file join $work empty mirrortest]
    lassign [run_check [file join $work empty]] code last output
    list $code $last [regexp {predicted.txt: no such file} $output]
} -result {1 {check-provenance: 0 compared, 1 failed} 1}

test size-line-cut {a size record cut short fails with its line} -body {
    set folder [variant cut predicted.txt {apply {text {
        regsub {(size device MN2 type nfet role sink sat 1 L)[^\n]*} $text {\1}
    }}}]
    lassign [run_check $folder] code last output
    list $code $last [regexp {predicted.txt:6: size record is not a list of key value pairs} $output]
} -result {1 {check-provenance: 0 compared, 1 failed} 1}

test size-line-text {a weight that is not a number fails with its line} -body {
    set folder [variant text predicted.txt [list set_field MN1 weight 0.9x]]
    lassign [run_check $folder] code last output
    list $code [regexp {predicted.txt:5: 'weight' is not a number: '0.9x'} $output]
} -result {1 1}

test netlist-missing {a missing netlist fails} -body {
    set folder [variant no_netlist predicted.txt {apply {text {set text}}}]
    file delete [file join $folder mirrortest mirrortest.spice]
    lassign [run_check $folder] code last output
    list $code $last [regexp {mirrortest.spice: no such file} $output]
} -result {1 {check-provenance: 0 compared, 1 failed} 1}

test netlist-garbled {a netlist W that is not a number fails} -body {
    set folder [variant netlist_text mirrortest.spice {apply {text {
        regsub {(XMN1 [^\n]* W=)2 } $text {\12x }
    }}}]
    lassign [run_check $folder] code last output
    list $code $last [regexp {XMN1 has no number for W} $output]
} -result {1 {check-provenance: 0 compared, 1 failed} 1}

test table-missing {a size record naming a missing table fails} -body {
    set folder [variant no_table predicted.txt \
        [list set_field MN1 table build/tests/provenance/no_tables/tt/nfet_g5v0d10v5.tbl]]
    lassign [run_check $folder] code last output
    list $code $last [regexp {MN1: error: \S*no_tables/tt/nfet_g5v0d10v5.tbl: no such table} $output]
} -result {1 {check-provenance: 2 compared, 2 failed} 1}

test table-folder-missing {a table folder without the recorded tables fails} -body {
    lassign [run_check [file join $work clean] --tables [file join $work no_tables]] code last output
    list $code $last
} -result {1 {check-provenance: 2 compared, 2 failed}}

# records that name the wrong table or rows
puts "records against their tables"
set record [lindex [dict values [::dsz::provenance::read_predicted [file join $work clean mirrortest predicted.txt]]] 0]

test stack-finger-table {a stack whose record names the finger table fails} -body {
    ::dsz::provenance::derive [dict merge $record {stack 2}] ""
} -returnCodes error -match glob -result {stack 2 needs a stack table, *nfet_g5v0d10v5.tbl is a finger table}

test corner-differs {a record whose corner is not its table's fails} -body {
    ::dsz::provenance::derive [dict merge $record {corner ss_cold}] ""
} -returnCodes error -match glob -result {*is of corner tt, the record says ss_cold}

test rows-not-neighbours {rows that are not neighbours on the grid fail} -body {
    ::dsz::provenance::derive [dict merge $record [list hi [expr {[dict get $record lo] + 0.05}]]] ""
} -returnCodes error -match glob -result {VGS rows * are not neighbours}

test rows-not-bracketing {rows one step off the target fail} -body {
    set lo [dict get $record lo]
    ::dsz::provenance::derive [dict merge $record [list lo [expr {$lo - 0.025}] hi $lo]] ""
} -returnCodes error -match glob -result {VGS rows * do not bracket gmid *}

test switch-by-hand {a switch width follows VDS over ron times ID/W, rounded up to whole fingers} -body {
    ::dsz::provenance::close_tables
    set handle [::dsz::table::open build/tables/tt/nfet_g5v0d10v5.tbl]
    set curve [::dsz::table::curve $handle 0.5 2 1.2 0.05 id_w]
    set axis [::dsz::table::info $handle vgs]
    set row [lsearch -real $axis 2.1]
    set idw [expr {0.75 * [lindex $curve $row] + 0.25 * [lindex $curve $row+1]}]
    ::dsz::table::close $handle
    set width [expr {0.05 / (10e3 * $idw)}]
    set count [expr {int(ceil($width / 2.0))}]
    set switch [dict create device MS type nfet L 0.5 stack 1 wf 2 nf $count W [expr {2 * $count}] \
        id 0 via ron ron 10e3 target 10e3 unit MS ratio 1 exact $width corner tt vds 0.05 vsb 1.2 \
        lo 2.1 hi 2.125 weight 0.25 idw $idw table build/tables/tt/nfet_g5v0d10v5.tbl]
    set instances [dict create XMS [dict create l 0.5 w 2 nf 1 m $count]]
    set verdicts {}
    foreach factor {1.0 1.006} {
        lassign [::dsz::provenance::compare [dict create MS [dict merge $switch \
            [list exact [expr {$width * $factor}]]]] $instances ""] rows errors
        lappend verdicts [dict get [lindex $rows 0] verdict]
    }
    puts "switch: ID/W $idw A/um, width $width um, $count fingers"
    set verdicts
} -cleanup {
    ::dsz::provenance::close_tables
} -result {pass fail}

# tables with ID/W doubled
puts "tables with ID/W doubled"
set doubled [file join $work tables_x2]
set status [catch {exec [info nameofexecutable] tests/scale_tables.tcl build/tables $doubled 2 \
    tt/nfet_g5v0d10v5.tbl ss_cold/nfet_g5v0d10v5.tbl 2>@1} output]
puts $output

# copy the mismatch tables, which ID/W does not touch
foreach corner {tt ss_cold} {
    file copy -force build/tables/$corner/nfet_g5v0d10v5.mismatch $doubled/$corner/
}

test doubled-tables-written {the scaled copy holds both tables the block needs} -body {
    list $status [file exists $doubled/tt/nfet_g5v0d10v5.tbl] [file exists $doubled/ss_cold/nfet_g5v0d10v5.tbl]
} -result {0 1 1}

test doubled-sizer-halves {the sizer on the doubled copy chooses alike and gives half the exact widths} -body {
    size_mirror [file join $work doubled] $doubled
    set halved [slurp [file join $work doubled mirrortest predicted.txt]]
    set result {}
    foreach device {MN1 MN2} {
        foreach key {gmid L wf lo hi weight} {
            if {[field $halved $device $key] != [field $clean $device $key]} {
                lappend result "$device $key differs"
            }
        }
        set ratio [expr {[field $halved $device exact] / [field $clean $device exact]}]
        puts "$device: exact width [field $clean $device exact] um, doubled ID/W [field $halved $device exact] um"
        lappend result [expr {abs($ratio - 0.5) <= 0.0025}]
    }
    set result
} -result {1 1}

test doubled-check-fails {the clean prediction fails against the doubled copy, with re-derived widths halved} -body {
    lassign [run_check [file join $work clean] --tables $doubled] code last
    set rows [derived_rows [file join $work clean] $doubled]
    set result [list $code $last]
    foreach device {MN1 MN2} {
        set row [dict get $rows $device]
        lappend result [format %.4f [expr {[dict get $row derived_exact] / [dict get $row exact]}]]
    }
    set result
} -result {1 {check-provenance: 2 compared, 2 failed} 0.5000 0.5000}

test doubled-run-passes {the doubled run passes against its own tables} -body {
    lrange [run_check [file join $work doubled] --tables $doubled] 0 1
} -result {0 {check-provenance: 2 compared, 0 failed}}

cleanupTests
