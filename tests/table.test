# gm/ID table reader

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer table.tcl]

# The excerpts in tests/cases/tables/ were written by
#   tclsh tables/build.tcl -tiny -out tests/cases/tables tt nfet_g5v0d10v5
#   tclsh tables/build.tcl -tiny -out tests/cases/tables tt pfet_g5v0d10v5
#   tclsh tables/build.tcl -tiny -out tests/cases/tables/ss_cold ss_cold pfet_g5v0d10v5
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
} -result {nfet_g5v0d10v5 tt tt 27 tables/sweep.sp {0.2 1.2 3.0} {0 0.8} {1 2} {1 10} 12 {id_w gm_id gmb_id gm_gds vth vdsat cgg_w cgd_w cdd_w gsub_w}}

test table-read-2 {a curve has one value per VGS row} -body {
    set handle [::dsz::table::open $nfet]
    set curve [::dsz::table::curve $handle 1 10 0 1.2 gm_id]
    ::dsz::table::close $handle
    list [llength $curve] [near [lindex $curve 3] 13.616451263427734]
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
} -result {stack {2 4} 20 1}

test table-read-5 {a noise table reads through the same calls} -body {
    set handle [::dsz::table::open [file join $cases nfet_g5v0d10v5.noise.tbl]]
    set thermal [::dsz::table::curve $handle 1 10 0 1.2 sid_th_w]
    set result [list [::dsz::table::info $handle columns] [::dsz::table::info $handle frequency] \
        [llength $thermal] [expr {[lindex $thermal 0] > 0}]]
    ::dsz::table::close $handle
    set result
} -result {{sid_th_w sid_fl_w} 1000 2 1}

progress "checking the substrate conductance"

test table-gsub-1 {finger tables carry gsub_w in S/um, stack tables do not} -body {
    set finger [::dsz::table::open $nfet]
    set stack [::dsz::table::open [file join $cases nfet_g5v0d10v5.stack.tbl]]
    set result [list [lindex [::dsz::table::info $finger columns] end] \
        [lindex [::dsz::table::info $finger units] end] \
        [expr {"gsub_w" in [::dsz::table::info $stack columns]}]]
    ::dsz::table::close $finger
    ::dsz::table::close $stack
    set result
} -result {gsub_w S/um 0}

# Run hand_gsub.sp in hsa mode on one finger of a table's device, section and
# temperature, with literal sizes as a netlist gives them
proc handGsub {handle l wf} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set"
    }
    set device [::dsz::table::info $handle device]
    set folder [file join $::scratch hand-$device-[::dsz::table::info $handle corner]]
    file mkdir $folder
    set chan [open [file join $folder .spiceinit] w]
    puts $chan "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $chan
    set area [format %.6g [expr {0.29 * $wf}]]
    set perimeter [format %.6g [expr {2 * ($wf + 0.29)}]]
    set chan [open [file join $folder header.spice] w]
    puts $chan ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" [::dsz::table::info $handle section]"
    puts $chan ".temp [::dsz::table::info $handle temp]"
    puts $chan ".param pol = [expr {[string match nfet* $device] ? 1 : -1}]"
    puts $chan "xhand d g 0 b sky130_fd_pr__$device l=$l w=$wf nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
    close $chan
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b -D device=$device [file join $::cases hand_gsub.sp] 2>@1} output]
    cd $previous
    if {$status || [regexp -nocase {\merror\M} $output]
            || ![regexp -line {^Note: Compatibility modes selected: hs a$} $output]
            || ![regexp -line {^hand gsub (\S+) total (\S+)$} $output -> gsub total]} {
        error "hand_gsub.sp did not run in hsa mode: $output"
    }
    return [list $gsub $total]
}

# Compare one finger at VDS 3.0, VGS 1.5 and VSB 0 with the hand run
proc gsubCheck {path l wf} {
    set handle [::dsz::table::open $path]
    set point [::dsz::table::at $handle $l $wf 0 3.0 1.5]
    set place "[::dsz::table::info $handle corner] [::dsz::table::info $handle device] L $l WF $wf"
    lassign [handGsub $handle $l $wf] handSub handTotal
    ::dsz::table::close $handle
    set gsub [expr {$wf * [dict get $point gsub_w]}]
    set gds [expr {$wf * [dict get $point gm_id] * [dict get $point id_w] / [dict get $point gm_gds]}]
    progress [format "hand check at %s VDS 3.0 VGS 1.5: table gsub %.4g S and gds %.4g S, drain step gives gsub %.4g S and %.4g S in all" \
        $place $gsub $gds $handSub $handTotal]
    list [expr {$gsub / $gds}] [near $gsub $handSub 0.05] [near [expr {$gsub + $gds}] $handTotal 0.05]
}

test table-gsub-2 {gsub_w agrees with a drain step of a separate hsa run within 5%} -body {
    lassign [gsubCheck $nfet 2 10] ratio sub total
    list [expr {$ratio > 0.1}] $sub $total
} -result {1 1 1}

# At L 2 um the PMOS sits on a bin edge, and the bin below gives no substrate
# current. The excerpt must hold the bin that literal sizes select.
test table-gsub-3 {a PMOS finger on a bin edge at ss -40 C, where gsub exceeds gds} -body {
    lassign [gsubCheck [file join $cases ss_cold pfet_g5v0d10v5.tbl] 2 10] ratio sub total
    list [expr {$ratio > 1.0}] $sub $total
} -result {1 1 1}

progress "refusing broken tables"

test table-broken-1 {a missing file names the path} -body {
    openError [file join $scratch absent.tbl]
} -match glob -result "*absent.tbl: no such table"

test table-broken-2 {a short body is truncated with both byte counts} -body {
    openError [variant short 0 {} -10]
} -match glob -result "*short.tbl: truncated, body expected 11520 bytes and found 11510"

test table-broken-3 {a long body is refused the same way} -body {
    openError [variant long 0 {} 4]
} -match glob -result "*long.tbl: truncated, body expected 11520 bytes and found 11524"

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
    openError [variant columns 14 "columns 10 id_w gm_id gmb_id gm_gds vth vdsat cgg_w cgd_w cdd_w"]
} -match glob -result "*columns.tbl:14: columns declares 10 entries but lists 9"

test table-broken-8 {nine columns against ten units} -body {
    openError [variant units 14 "columns 9 id_w gm_id gmb_id gm_gds vth vdsat cgg_w cgd_w cdd_w"]
} -match glob -result "*units.tbl:15: 10 units for 9 columns"

test table-broken-9 {a body line that disagrees with the axes} -body {
    openError [variant body 17 "body float32le 11516"]
} -match glob -result "*body.tbl:17: body line gives 11516 bytes, the axes and 10 columns need 11520"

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
    near [dict get [::dsz::table::at $handle 1 10 0 1.2 1.0] id_w] 3.729453283085604e-6
} -result 1

test table-at-2 {a falling pair in VGS, one third of the way} -body {
    near [dict get [::dsz::table::at $handle 1 10 0 1.2 1.0] gm_id] 10.592199484507244
} -result 1

test table-at-3 {the same pairs two thirds of the way} -body {
    set point [::dsz::table::at $handle 1 10 0 1.2 1.1]
    list [near [dict get $point id_w] 6.565194894392338e-6] [near [dict get $point gm_id] 7.567947705586747]
} -result {1 1}

test table-at-4 {a grid row comes back unchanged} -body {
    near [dict get [::dsz::table::at $handle 1 10 0 1.2 0.9] gm_id] 13.616451263427734
} -result 1

test table-at-5 {VDS between grid values interpolates gm_gds, not gds} -body {
    set value [dict get [::dsz::table::at $handle 1 10 0 0.7 1.2] gm_gds]
    list [near $value 57.825474083423615] [expr {abs($value - 3.496105193762512) > 1.0}]
} -result {1 1}

test table-at-6 {VSB between grid values} -body {
    near [dict get [::dsz::table::at $handle 1 10 0.4 1.2 1.2] id_w] 5.489534430580534e-6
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
} -match glob -result "*nfet_g5v0d10v5.tbl: vds 0.7 is off the grid (0.2 1.2 3.0)"

test table-grid-4 {VDS past the last grid value is never extrapolated} -body {
    catch {::dsz::table::at $handle 1 10 0 3.01 1.0} message
    set message
} -match glob -result "*nfet_g5v0d10v5.tbl: vds 3.01 is outside the grid (0.2 to 3.0)"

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
        [near [dict get $result weight] 0.3986056197034658] \
        [near [dict get $result vgs] 1.0195816859110398] \
        [near [dict get $result id_w] 4.284739298660346e-6]
} -result {0.9 1.2 1 1 1}

test table-gmid-2 {the peak itself is the top row with weight 0} -body {
    set result [::dsz::table::vgs_for_gmid $handle 1 10 0 1.2 17.8232479095459]
    list [dict get $result lo] [dict get $result hi] [dict get $result weight]
} -result {0.6 0.9 0.0}

test table-gmid-3 {a target just above the peak names target, peak and table} -body {
    catch {::dsz::table::vgs_for_gmid $handle 1 10 0 1.2 17.8233} message
    set message
} -match glob -result "*nfet_g5v0d10v5.tbl at L 1 WF 10 VSB 0 VDS 1.2: gm/ID target 17.8233 is above the peak 17.8232479095459 (VGS 0.6)"

test table-gmid-4 {a target just below the last point of the side} -body {
    catch {::dsz::table::vgs_for_gmid $handle 1 10 0 1.2 0.4909} message
    set message
} -match glob -result "*nfet_g5v0d10v5.tbl at L 1 WF 10 VSB 0 VDS 1.2: gm/ID target 0.4909 is below 0.4909875690937042, the last point of the side from the peak 17.8232479095459*"

test table-gmid-5 {the last point itself is the bottom row with weight 1} -body {
    set result [::dsz::table::vgs_for_gmid $handle 1 10 0 1.2 0.4909875690937042]
    list [dict get $result lo] [dict get $result hi] [dict get $result weight]
} -result {3.0 3.3 1.0}

test table-gmid-6 {the peak is the one nearest strong inversion, not a higher one at VGS 0} -body {
    set curve [::dsz::table::curve $handle 2 1 0 1.2 gm_id]
    catch {::dsz::table::vgs_for_gmid $handle 2 1 0 1.2 20} message
    list [expr {[lindex $curve 0] > 20}] \
        [string match "*gm/ID target 20 is above the peak 16.862056732177734 (VGS 0.6)" $message]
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
    list [near [dict get $result vgs] 1.0448047421474667] [near [dict get $result id_w] 5e-6 1e-6] \
        [dict exists $result gm_id]
} -result {1 1 1}

test table-idw-2 {ID/W between two VDS curves} -body {
    set result [::dsz::table::vgs_for_idw $handle 1 10 0 0.7 5e-6]
    list [near [dict get $result vgs] 1.072015690191631] [near [dict get $result id_w] 5e-6 1e-6]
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
