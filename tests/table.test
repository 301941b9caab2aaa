# gm/ID table reader

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer table.tcl]

# The excerpts in tests/cases/tables/ were written by
#   tclsh tables/build.tcl -tiny -out tests/cases/tables tt nfet_g5v0d10v5
#   tclsh tables/build.tcl -tiny -out tests/cases/tables tt pfet_g5v0d10v5
# and the hand values below were worked out from their rows.
set cases [file join $root tests cases tables]
set nfet [file join $cases nfet_g5v0d10v5.tbl]
set pfet [file join $cases pfet_g5v0d10v5.tbl]
set scratch [file join $root build tests table]
file delete -force $scratch
file mkdir $scratch

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

proc progress {text} {
    puts "table.test: $text"
    flush stdout
}

# Copy the good excerpt with one header line replaced, or with its body cut or grown
proc variant {name {line 0} {text {}} {bodyChange 0}} {
    set chan [open $::nfet rb]
    set data [read $chan]
    close $chan
    set split [expr {[string first "\nend\n" $data] + 5}]
    set lines [split [string range $data 0 $split-2] \n]
    set body [string range $data $split end]
    if {$line > 0} {
        if {$text eq "DROP"} {
            set lines [lreplace $lines $line-1 $line-1]
        } else {
            lset lines $line-1 $text
        }
    }
    if {$bodyChange < 0} {
        set body [string range $body 0 end+$bodyChange]
    } elseif {$bodyChange > 0} {
        append body [string repeat \0 $bodyChange]
    }
    set path [file join $::scratch $name.tbl]
    set chan [open $path wb]
    puts -nonewline $chan "[join $lines \n]\n$body"
    close $chan
    return $path
}

proc openError {path} {
    if {[catch {::dsz::table::open $path} message]} {
        return $message
    }
    ::dsz::table::close $message
    return "opened"
}

progress "reading the excerpts"

test table-read-1 {a good table gives its header fields} -body {
    set handle [::dsz::table::open $nfet]
    set result [list [::dsz::table::info $handle device] [::dsz::table::info $handle corner] \
        [::dsz::table::info $handle section] [::dsz::table::info $handle temp] \
        [::dsz::table::info $handle deck] [::dsz::table::info $handle vds] \
        [::dsz::table::info $handle vsb] [::dsz::table::info $handle l] \
        [::dsz::table::info $handle wf] [llength [::dsz::table::info $handle vgs]] \
        [::dsz::table::info $handle columns]]
    ::dsz::table::close $handle
    set result
} -result {nfet_g5v0d10v5 tt tt 27 tables/sweep.sp {0.2 1.2} {0 0.8} {1 2} {1 10} 12 {id_w gm_id gmb_id gm_gds vth vdsat cgg_w cgd_w cdd_w}}

test table-read-2 {a curve has one value per VGS row} -body {
    set handle [::dsz::table::open $nfet]
    set curve [::dsz::table::curve $handle 1 10 0 1.2 gm_id]
    ::dsz::table::close $handle
    list [llength $curve] [near [lindex $curve 3] 13.616415977478027]
} -result {12 1}

test table-read-3 {PMOS currents and thresholds are positive magnitudes} -body {
    set handle [::dsz::table::open $pfet]
    set current [::dsz::table::curve $handle 2 1 0.8 1.2 id_w]
    set threshold [::dsz::table::curve $handle 2 1 0.8 1.2 vth]
    ::dsz::table::close $handle
    set rising 1
    for {set row 1} {$row < [llength $current]} {incr row} {
        if {[lindex $current $row] <= [lindex $current $row-1]} {
            set rising 0
        }
    }
    list $rising [expr {[tcl::mathfunc::min {*}$current] > 0}] [expr {[tcl::mathfunc::min {*}$threshold] > 0.5}]
} -result {1 1 1}

test table-read-4 {a stack table holds k on the l axis} -body {
    set handle [::dsz::table::open [file join $cases nfet_g5v0d10v5.stack.tbl]]
    set result [list [::dsz::table::info $handle kind] [::dsz::table::info $handle l] \
        [::dsz::table::info $handle unit_l] [::dsz::table::info $handle wf]]
    ::dsz::table::close $handle
    set result
} -result {stack {1 2} 20 1}

test table-read-5 {a noise table reads through the same calls} -body {
    set handle [::dsz::table::open [file join $cases nfet_g5v0d10v5.noise.tbl]]
    set thermal [::dsz::table::curve $handle 1 10 0 1.2 sid_th_w]
    set result [list [::dsz::table::info $handle columns] [::dsz::table::info $handle frequency] \
        [llength $thermal] [expr {[lindex $thermal 0] > 0}]]
    ::dsz::table::close $handle
    set result
} -result {{sid_th_w sid_fl_w} 1000 2 1}

progress "refusing broken tables"

test table-broken-1 {a missing file names the path} -body {
    openError [file join $scratch absent.tbl]
} -match glob -result "*absent.tbl: no such table"

test table-broken-2 {a short body is truncated with both byte counts} -body {
    openError [variant short 0 {} -10]
} -match glob -result "*short.tbl: truncated, body expected 6912 bytes and found 6902"

test table-broken-3 {a long body is refused the same way} -body {
    openError [variant long 0 {} 4]
} -match glob -result "*long.tbl: truncated, body expected 6912 bytes and found 6916"

test table-broken-4 {a garbled axis value names the file and line} -body {
    openError [variant garbled 10 "axis vds V 2 0.2 1.2x"]
} -match glob -result "*garbled.tbl:10: axis vds value '1.2x' is not a number"

test table-broken-5 {an unreadable header line names the file and line} -body {
    openError [variant binary 6 "kind \x01finger"]
} -match glob -result "*binary.tbl:6: unreadable header line"

test table-broken-6 {an unknown header key names the file and line} -body {
    openError [variant unknown 3 "colour blue"]
} -match glob -result "*unknown.tbl:3: unknown header key 'colour'"

test table-broken-7 {a columns line listing fewer names than it declares} -body {
    openError [variant columns 14 "columns 9 id_w gm_id gmb_id gm_gds vth vdsat cgg_w cgd_w"]
} -match glob -result "*columns.tbl:14: columns declares 9 entries but lists 8"

test table-broken-8 {eight columns against nine units} -body {
    openError [variant units 14 "columns 8 id_w gm_id gmb_id gm_gds vth vdsat cgg_w cgd_w"]
} -match glob -result "*units.tbl:15: 9 units for 8 columns"

test table-broken-9 {a body line that disagrees with the axes} -body {
    openError [variant body 17 "body float32le 6908"]
} -match glob -result "*body.tbl:17: body line gives 6908 bytes, the axes and 9 columns need 6912"

test table-broken-10 {a header without its end line} -body {
    openError [variant endless 18 DROP]
} -match regexp -result {endless\.tbl:18: }

test table-broken-11 {a file of another format} -body {
    openError [variant foreign 1 "Title: * raw"]
} -match glob -result "*foreign.tbl:1: not a dsz-table 1 header ('Title: \\* raw')"

test table-broken-12 {an axis count that disagrees with its values} -body {
    openError [variant count 11 "axis vsb V 3 0 0.8"]
} -match glob -result "*count.tbl:11: axis vsb declares 3 values but lists 2"

progress "interpolating"

set handle [::dsz::table::open $nfet]

test table-at-1 {a rising pair in VGS, one third of the way} -body {
    near [dict get [::dsz::table::at $handle 1 10 0 1.2 1.0] id_w] 3.7294685929130838e-06
} -result 1

test table-at-2 {a falling pair in VGS, one third of the way} -body {
    near [dict get [::dsz::table::at $handle 1 10 0 1.2 1.0] gm_id] 10.59217341740926
} -result 1

test table-at-3 {the same pairs two thirds of the way} -body {
    set point [::dsz::table::at $handle 1 10 0 1.2 1.1]
    list [near [dict get $point id_w] 6.565217555968653e-06] [near [dict get $point gm_id] 7.567930857340494]
} -result {1 1}

test table-at-4 {a grid row comes back unchanged} -body {
    near [dict get [::dsz::table::at $handle 1 10 0 1.2 0.9] gm_id] 13.616415977478027
} -result 1

test table-at-5 {VDS between grid values interpolates gm_gds, not gds} -body {
    set value [dict get [::dsz::table::at $handle 1 10 0 0.7 1.2] gm_gds]
    list [near $value 57.825441777706146] [expr {abs($value - 3.496096893901933) > 1.0}]
} -result {1 1}

test table-at-6 {VSB between grid values} -body {
    near [dict get [::dsz::table::at $handle 1 10 0.4 1.2 1.2] id_w] 5.489555917392863e-06
} -result 1

test table-at-7 {VSB, VDS and VGS all between grid values} -body {
    set tvgs [expr {(1.05 - 0.9) / 0.3}]
    set tvds [expr {(0.45 - 0.2) / 1.0}]
    set tvsb [expr {0.2 / 0.8}]
    set corners {}
    foreach vsb {0 0.8} {
        foreach vds {0.2 1.2} {
            set curve [::dsz::table::curve $handle 1 10 $vsb $vds cgg_w]
            lappend corners [expr {(1 - $tvgs) * [lindex $curve 3] + $tvgs * [lindex $curve 4]}]
        }
    }
    lassign $corners a b c d
    set expected [expr {(1 - $tvsb) * ((1 - $tvds) * $a + $tvds * $b) + $tvsb * ((1 - $tvds) * $c + $tvds * $d)}]
    near [dict get [::dsz::table::at $handle 1 10 0.2 0.45 1.05] cgg_w] $expected
} -result 1

progress "refusing points off the grid"

test table-grid-1 {an off-grid L stops with the axis, value and table} -body {
    catch {::dsz::table::at $handle 1.5 10 0 1.2 1.0} message
    set message
} -match glob -result "*nfet_g5v0d10v5.tbl: l 1.5 is off the grid (1 2)"

test table-grid-2 {an off-grid WF in a curve} -body {
    catch {::dsz::table::curve $handle 1 4 0 1.2 id_w} message
    set message
} -match glob -result "*nfet_g5v0d10v5.tbl: wf 4 is off the grid (1 10)"

test table-grid-3 {a curve needs VDS on the grid} -body {
    catch {::dsz::table::curve $handle 1 10 0 0.7 id_w} message
    set message
} -match glob -result "*nfet_g5v0d10v5.tbl: vds 0.7 is off the grid (0.2 1.2)"

test table-grid-4 {VDS past the last grid value is never extrapolated} -body {
    catch {::dsz::table::at $handle 1 10 0 1.3 1.0} message
    set message
} -match glob -result "*nfet_g5v0d10v5.tbl: vds 1.3 is outside the grid (0.2 to 1.2)"

test table-grid-5 {VDS just under the first grid value} -body {
    catch {::dsz::table::at $handle 1 10 0 0.19 1.0} message
    set message
} -match glob -result "*vds 0.19 is outside the grid*"

test table-grid-6 {VGS past the last row} -body {
    catch {::dsz::table::at $handle 1 10 0 1.2 3.31} message
    set message
} -match glob -result "*vgs 3.31 is outside the grid (0.0 to 3.3)"

test table-grid-7 {VSB below zero} -body {
    catch {::dsz::table::at $handle 1 10 -0.1 1.2 1.0} message
    set message
} -match glob -result "*vsb -0.1 is outside the grid*"

test table-grid-8 {an unknown column} -body {
    catch {::dsz::table::curve $handle 1 10 0 1.2 gds} message
    set message
} -match glob -result "*nfet_g5v0d10v5.tbl: no column gds"

progress "inverting gm/ID"

test table-gmid-1 {gm/ID of 10 lands between 0.9 and 1.2 V with the hand weight} -body {
    set result [::dsz::table::vgs_for_gmid $handle 1 10 0 1.2 10]
    list [dict get $result lo] [dict get $result hi] \
        [near [dict get $result weight] 0.39860294554722003] \
        [near [dict get $result vgs] 1.019580883664166] \
        [near [dict get $result id_w] 4.284733298376789e-06]
} -result {0.9 1.2 1 1 1}

test table-gmid-2 {the peak itself is the top row with weight 0} -body {
    set result [::dsz::table::vgs_for_gmid $handle 1 10 0 1.2 17.82324981689453]
    list [dict get $result lo] [dict get $result hi] [dict get $result weight]
} -result {0.6 0.9 0.0}

test table-gmid-3 {a target just above the peak names target, peak and table} -body {
    catch {::dsz::table::vgs_for_gmid $handle 1 10 0 1.2 17.8233} message
    set message
} -match glob -result "*nfet_g5v0d10v5.tbl at L 1 WF 10 VSB 0 VDS 1.2: gm/ID target 17.8233 is above the peak 17.82324981689453 (VGS 0.6)"

test table-gmid-4 {a target just below the last point of the side} -body {
    catch {::dsz::table::vgs_for_gmid $handle 1 10 0 1.2 0.4909} message
    set message
} -match glob -result "*nfet_g5v0d10v5.tbl at L 1 WF 10 VSB 0 VDS 1.2: gm/ID target 0.4909 is below 0.49098753929138184, the last point of the side from the peak 17.82324981689453*"

test table-gmid-5 {the last point itself is the bottom row with weight 1} -body {
    set result [::dsz::table::vgs_for_gmid $handle 1 10 0 1.2 0.49098753929138184]
    list [dict get $result lo] [dict get $result hi] [dict get $result weight]
} -result {3.0 3.3 1.0}

test table-gmid-6 {the peak is the one nearest strong inversion, not a higher one at VGS 0} -body {
    set curve [::dsz::table::curve $handle 2 1 0 1.2 gm_id]
    catch {::dsz::table::vgs_for_gmid $handle 2 1 0 1.2 20} message
    list [expr {[lindex $curve 0] > 20}] \
        [string match "*gm/ID target 20 is above the peak 16.8620548248291 (VGS 0.6)" $message]
} -result {1 1}

test table-gmid-7 {the inversion takes VDS on the grid only} -body {
    catch {::dsz::table::vgs_for_gmid $handle 1 10 0 0.7 10} message
    set message
} -match glob -result "*vds 0.7 is off the grid*"

test table-gmid-8 {the inversion takes L on the grid only} -body {
    catch {::dsz::table::vgs_for_gmid $handle 1.5 10 0 1.2 10} message
    set message
} -match glob -result "*l 1.5 is off the grid*"

progress "inverting ID/W"

test table-idw-1 {ID/W on grid VDS} -body {
    set result [::dsz::table::vgs_for_idw $handle 1 10 0 1.2 5e-6]
    list [near [dict get $result vgs] 1.0448040861035137] [near [dict get $result id_w] 5e-6 1e-6] \
        [dict exists $result gm_id]
} -result {1 1 1}

test table-idw-2 {ID/W between two VDS curves} -body {
    set result [::dsz::table::vgs_for_idw $handle 1 10 0 0.7 5e-6]
    list [near [dict get $result vgs] 1.07201497036172] [near [dict get $result id_w] 5e-6 1e-6]
} -result {1 1}

test table-idw-3 {ID/W above the table} -body {
    catch {::dsz::table::vgs_for_idw $handle 1 10 0 1.2 1e-3} message
    set message
} -match glob -result "*nfet_g5v0d10v5.tbl at L 1 WF 10 VSB 0 VDS 1.2: ID/W target 1e-3 A/um is outside the table*"

test table-idw-4 {ID/W below the first row} -body {
    catch {::dsz::table::vgs_for_idw $handle 1 10 0 1.2 1e-20} message
    set message
} -match glob -result "*ID/W target 1e-20 A/um is outside the table*"

test table-idw-5 {a garbled target} -body {
    catch {::dsz::table::vgs_for_idw $handle 1 10 0 1.2 fast} message
    set message
} -match glob -result "*ID/W target 'fast' is not a number"

::dsz::table::close $handle
file delete -force $scratch
cleanupTests
