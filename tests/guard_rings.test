# Guard-ring check tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root layout rules guard_rings.py]
set generator [file join $root tests cases guard_rings make_cases.py]
set work [file join $root build tests guard_rings]

# Pick the Python that has klayout
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}
set pythonStatus [catch {exec $python -c {import klayout.db} 2>@1} pythonMessage]
puts "guard_rings.test: python is $python"

# Build the cases afresh
file delete -force $work
file mkdir $work
set casesStatus [catch {exec $python $generator $work 2>@1} casesMessage]
puts $casesMessage

# Run the check on one case, giving its exit code, findings and last line
proc check {name args} {
    set path [file join $::work $name]
    if {[file extension $path] eq ""} {
        append path .gds
    }
    set status [catch {exec $::python $::script $path {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error "guard_rings.py did not run on $name: $output"
        }
        set code [lindex $errorCode 2]

        # Drop the line that exec adds on a non-zero exit
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set lines [split [string trimright $output \n] \n]
    set findings {}
    foreach line $lines {
        if {[string match "FAIL  *" $line]} {
            lappend findings [string range $line 6 end]
        }
    }
    set last [lindex $lines end]
    puts "  [string trim "$name $args"]: exit $code, [regsub {^guard_rings: .*: } $last {}]"
    return [list $code $findings $last $output]
}

# Give the exit code and findings only
proc verdict {name args} {
    lrange [check $name {*}$args] 0 1
}

# Give the exit code and the output lines that match a pattern
proc lines_like {pattern name args} {
    lassign [check $name {*}$args] code findings last output
    list $code [lsearch -all -inline -regexp [split $output \n] $pattern]
}

set pmosNames {M4 M1_dummyL M1_f1 M2_f1 M2_f2 M1_f2 M1_dummyR}

test python-klayout {the chosen Python imports klayout.db} -body {
    list $pythonStatus $pythonMessage
} -result {0 {}}

test cases-built {the generator writes every case} -body {
    set missing {}
    foreach name {clean gap_ptap_1nm gap_ptap_200nm gap_ntap_1nm implant_gap_ptap bar_clean bar_gap
            untied_ptap swapped_labels centroid_a_6nm centroid_b_6nm centroid_y_6nm centroid_a_5p5nm
            centroid_a_5nm centroid_a_4nm dummy_missing_l dummy_missing_r dummy_swapped dummy_twice nmos_outside
            pmos_outside pmos_own_well straddle thin_gate no_rings two_tops empty truncated garbled} {
        if {![file exists [file join $work $name.gds]]} {
            lappend missing $name
        }
    }
    list $casesStatus $missing
} -result {0 {}}

# Clean layouts

test clean-pair {the clean case passes every check with its pair} -body {
    lassign [check clean --pair M1 M2] code findings last output
    list $code $findings $last [regexp -line {^pass  pair M1 M2 \(2 and 2 fingers\): gate centroids 0\.00 nm apart} $output]
} -result [list 0 {} "guard_rings: [file join $work clean.gds]: 17 checks, 0 failed" 1]

test clean-no-pair {without --pair the pair checks are said to be skipped} -body {
    lines_like {^note} clean
} -result {0 {{note  no --pair given, so the centroid and dummy checks were not run}}}

test clean-rings {the clean case has both rings tied to their supplies} -body {
    lines_like {tied to} clean
} -result {0 {{pass  p-tap ring 1 tied to vss} {pass  n-tap ring 1 tied to vdd}}}

test bar-clean {a ring with a tap bar across encloses a device in each half} -body {
    verdict bar_clean --pair M1 M2
} -result {0 {}}

# Ring gaps

test gap-ptap-1nm {a 1 nm gap in the p-tap ring fails} -body {
    verdict gap_ptap_1nm
} -result {1 {{p-tap at (0.000, 0.000) to (6.000, 5.000) um is open: its loop does not enclose M3} {device M3 (nmos) lies outside every p-tap ring}}}

test gap-ptap-200nm {a 0.2 um gap in the p-tap ring fails} -body {
    verdict gap_ptap_200nm
} -result {1 {{p-tap at (0.000, 0.000) to (6.000, 5.000) um is open: its loop does not enclose M3} {device M3 (nmos) lies outside every p-tap ring}}}

test gap-ntap-1nm {a 1 nm gap in the n-tap ring fails for every PMOS inside} -body {
    lassign [verdict gap_ntap_1nm] code findings
    list $code [lindex $findings 0] [llength $findings]
} -result [list 1 "n-tap at (0.000, 7.000) to (13.000, 12.000) um is open: its loop does not enclose [join $pmosNames {, }]" 8]

test implant-gap {a p-tap ring whose implant has a gap is open} -body {
    verdict implant_gap_ptap
} -result {1 {{p-tap at (0.000, 0.000) to (6.000, 5.000) um is open: its loop does not enclose M3} {device M3 (nmos) lies outside every p-tap ring}}}

test bar-gap {a gap in one half of a barred ring fails that half only} -body {
    verdict bar_gap
} -result {1 {{p-tap ring 1 is open: its loop does not enclose M5} {device M5 (nmos) lies outside every p-tap ring}}}

# Supply ties

test untied {a p-tap ring tied to nothing fails} -body {
    verdict untied_ptap
} -result {1 {{p-tap ring 1 is tied to no label, vss expected}}}

test swapped-labels {rings tied to the other supply fail} -body {
    verdict swapped_labels
} -result {1 {{p-tap ring 1 reaches vdd but not vss} {n-tap ring 1 reaches vss but not vdd}}}

# Centroids

test centroid-a-6nm {centroids 6 nm apart, first device moved, fail} -body {
    verdict centroid_a_6nm --pair M1 M2
} -result {1 {{pair M1 M2 (2 and 2 fingers): gate centroids 6.00 nm apart, limit 5 nm}}}

test centroid-b-6nm {centroids 6 nm apart, second device moved, fail} -body {
    verdict centroid_b_6nm --pair M1 M2
} -result {1 {{pair M1 M2 (2 and 2 fingers): gate centroids 6.00 nm apart, limit 5 nm}}}

test centroid-y-6nm {centroids 6 nm apart across the row fail} -body {
    verdict centroid_y_6nm --pair M1 M2
} -result {1 {{pair M1 M2 (2 and 2 fingers): gate centroids 6.00 nm apart, limit 5 nm}}}

test centroid-order {the pair given in the other order gives the same distance} -body {
    lines_like {centroids} centroid_a_6nm --pair M2 M1
} -result {1 {{FAIL  pair M2 M1 (2 and 2 fingers): gate centroids 6.00 nm apart, limit 5 nm}}}

test centroid-5p5nm {centroids 5.5 nm apart, just past the limit, fail} -body {
    verdict centroid_a_5p5nm --pair M1 M2
} -result {1 {{pair M1 M2 (2 and 2 fingers): gate centroids 5.50 nm apart, limit 5 nm}}}

test centroid-5nm {centroids exactly 5 nm apart pass} -body {
    lines_like {centroids} centroid_a_5nm --pair M1 M2
} -result {0 {{pass  pair M1 M2 (2 and 2 fingers): gate centroids 5.00 nm apart, limit 5 nm}}}

test centroid-4nm {centroids 4 nm apart pass} -body {
    lines_like {centroids} centroid_a_4nm --pair M1 M2
} -result {0 {{pass  pair M1 M2 (2 and 2 fingers): gate centroids 4.00 nm apart, limit 5 nm}}}

test pairs-second-fails {with two pairs, a fault in the second fails the check} -body {
    verdict clean --pair M1 M2 --pair M7 M8
} -result {1 {{pair M7 M8: no fingers named M7_f1, M7_f2, ...} {pair M7 M8: no fingers named M8_f1, M8_f2, ...}}}

test pairs-first-fails {with two pairs, a fault in the first fails the check} -body {
    lines_like {^(FAIL|pass)  pair} clean --pair M7 M8 --pair M1 M2
} -result {1 {{FAIL  pair M7 M8: no fingers named M7_f1, M7_f2, ...} {FAIL  pair M7 M8: no fingers named M8_f1, M8_f2, ...} {pass  pair M1 M2 (2 and 2 fingers): gate centroids 0.00 nm apart, limit 5 nm} {pass  pair M1 M2: dummy M1_dummyL at the left end of the row} {pass  pair M1 M2: dummy M1_dummyR at the right end of the row}}}

test pair-absent {a pair with no fingers of those names fails} -body {
    verdict clean --pair M7 M8
} -result {1 {{pair M7 M8: no fingers named M7_f1, M7_f2, ...} {pair M7 M8: no fingers named M8_f1, M8_f2, ...}}}

# Dummies

test dummy-missing-left {a missing left dummy fails} -body {
    verdict dummy_missing_l --pair M1 M2
} -result {1 {{pair M1 M2: dummy M1_dummyL is missing}}}

test dummy-missing-right {a missing right dummy fails} -body {
    verdict dummy_missing_r --pair M1 M2
} -result {1 {{pair M1 M2: dummy M1_dummyR is missing}}}

test dummy-swapped {dummies drawn at the wrong ends fail} -body {
    lassign [verdict dummy_swapped --pair M1 M2] code findings
    list $code [lmap finding $findings {regexp -inline {dummy M1_dummy[LR]|not at the \w+ end} $finding}]
} -result {1 {{{dummy M1_dummyL}} {{dummy M1_dummyR}}}}

test dummy-twice {a dummy drawn twice fails} -body {
    verdict dummy_twice --pair M1 M2
} -result {1 {{pair M1 M2: dummy M1_dummyL is drawn 2 times} {pair M1 M2: dummy M1_dummyR is missing}}}

# Folded pairs

test folded-built {the generator writes every folded case} -body {
    lmap name {folded_clean folded_row_6nm folded_row_4nm folded_all_6nm folded_unbalanced folded_one_device
            folded_dummy_missing folded_dummy_unnumbered folded_dummy_beyond folded_dummy_swapped} {
        file exists [file join $work $name.gds]
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test folded-clean {a pair folded over two palindromic rows with numbered dummies passes} -body {
    lines_like {^(FAIL|pass)  pair} folded_clean --pair M1 M2
} -result {0 {{pass  pair M1 M2 (8 and 8 fingers): gate centroids 0.00 nm apart, limit 5 nm} {pass  pair M1 M2 row 1 (4 and 4 fingers): gate centroids 0.00 nm apart, limit 5 nm} {pass  pair M1 M2 row 2 (4 and 4 fingers): gate centroids 0.00 nm apart, limit 5 nm} {pass  pair M1 M2: dummy M1_dummyL1 at the left end of row 1} {pass  pair M1 M2: dummy M1_dummyR1 at the right end of row 1} {pass  pair M1 M2: dummy M1_dummyL2 at the left end of row 2} {pass  pair M1 M2: dummy M1_dummyR2 at the right end of row 2}}}

test folded-row-6nm {a row with centroids 6 nm apart fails while the whole pair passes} -body {
    lassign [check folded_row_6nm --pair M1 M2] code findings last output
    list $code $findings [regexp -all -inline -line {^pass  pair M1 M2 \(.*$} $output]
} -result {1 {{pair M1 M2 row 1 (4 and 4 fingers): gate centroids 6.00 nm apart, limit 5 nm}} {{pass  pair M1 M2 (8 and 8 fingers): gate centroids 3.00 nm apart, limit 5 nm}}}

test folded-all-6nm {a folded pair with centroids 6 nm apart fails overall and in its row} -body {
    verdict folded_all_6nm --pair M1 M2
} -result {1 {{pair M1 M2 (8 and 8 fingers): gate centroids 6.00 nm apart, limit 5 nm} {pair M1 M2 row 1 (4 and 4 fingers): gate centroids 12.00 nm apart, limit 5 nm}}}

test folded-row-4nm {a row with centroids 4 nm apart passes} -body {
    lines_like {centroids} folded_row_4nm --pair M1 M2
} -result {0 {{pass  pair M1 M2 (8 and 8 fingers): gate centroids 2.00 nm apart, limit 5 nm} {pass  pair M1 M2 row 1 (4 and 4 fingers): gate centroids 4.00 nm apart, limit 5 nm} {pass  pair M1 M2 row 2 (4 and 4 fingers): gate centroids 0.00 nm apart, limit 5 nm}}}

test folded-unbalanced {rows that balance only with each other fail the row check and pass the overall one} -body {
    lassign [check folded_unbalanced --pair M1 M2] code findings last output
    list $code $findings [regexp -all -inline -line {^pass  pair M1 M2 \(.*$} $output]
} -result {1 {{pair M1 M2 row 1 (4 and 4 fingers): gate centroids 3000.00 nm apart, limit 5 nm} {pair M1 M2 row 2 (4 and 4 fingers): gate centroids 3000.00 nm apart, limit 5 nm}} {{pass  pair M1 M2 (8 and 8 fingers): gate centroids 0.00 nm apart, limit 5 nm}}}

test folded-one-device {a row without fingers of one device fails} -body {
    lassign [verdict folded_one_device --pair M1 M2] code findings
    list $code [lsearch -all -inline $findings {*row*}]
} -result {1 {{pair M1 M2 row 2 (4 and 0 fingers): no fingers of M2 in the row}}}

test folded-dummy-missing {a folded row without its right dummy fails} -body {
    verdict folded_dummy_missing --pair M1 M2
} -result {1 {{pair M1 M2: dummy M1_dummyR2 is missing}}}

test folded-dummy-unnumbered {an unnumbered dummy in a folded pair fails} -body {
    verdict folded_dummy_unnumbered --pair M1 M2
} -result {1 {{pair M1 M2: dummy M1_dummyL1 is missing} {pair M1 M2: dummy M1_dummyL is unnumbered in a pair folded over 2 rows}}}

test folded-dummy-beyond {a dummy numbered past the last row fails} -body {
    verdict folded_dummy_beyond --pair M1 M2
} -result {1 {{pair M1 M2: dummy M1_dummyR2 is missing} {pair M1 M2: dummy M1_dummyR3 is numbered outside rows 1 to 2 of the folded pair}}}

test folded-dummy-swapped {dummies drawn in each other's rows fail} -body {
    lassign [verdict folded_dummy_swapped --pair M1 M2] code findings
    list $code [lmap finding $findings {regexp -inline {M1_dummyL[12] at .* left end of row [12]} $finding}]
} -result {1 {{{M1_dummyL1 at (1.250, 4.500) to (1.750, 6.500) um is not at the left end of row 1}} {{M1_dummyL2 at (1.250, 1.500) to (1.750, 3.500) um is not at the left end of row 2}}}}

# Interdigitated stacks

test matched-built {the generator writes every interdigitated case} -body {
    lmap name {matched_clean matched_a_5p5nm matched_a_minus_5p5nm matched_a_5nm matched_y_5p5nm matched_c_5p5nm
            matched_c_5nm matched_odd_clean matched_odd_out matched_stack_short matched_dummy_missing} {
        file exists [file join $work $name.gds]
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test matched-clean {the clean group passes with every device at the centre and dummies on both rows} -body {
    lines_like {interdigitated} matched_clean --interdigitated A B C
} -result {0 {{pass  interdigitated A B C: 5 stacks of equal gate area} {pass  interdigitated A B C: A (2 stacks) centroid 0.00 nm from the group centre, limit 5.00 nm} {pass  interdigitated A B C: B (2 stacks) centroid 0.00 nm from the group centre, limit 5.00 nm} {pass  interdigitated A B C: C (1 stack) centroid 0.00 nm from the group centre, limit 5.00 nm} {pass  interdigitated A B C: row 1 has dummy A_dummyL1 at its left end} {pass  interdigitated A B C: row 1 has dummy A_dummyR1 at its right end} {pass  interdigitated A B C: row 2 has dummy A_dummyL2 at its left end} {pass  interdigitated A B C: row 2 has dummy A_dummyR2 at its right end}}}

test matched-order {the devices named in another order give the same centroids, and dummies go by the first name} -body {
    lassign [verdict matched_a_5p5nm --interdigitated C B A] code findings
    list $code [lsearch -all -inline $findings *centroid*] [llength [lsearch -all -inline $findings {*has no C_dummy*}]]
} -result {1 {{interdigitated C B A: B (2 stacks) centroid 5.50 nm from the group centre, limit 5.00 nm} {interdigitated C B A: A (2 stacks) centroid 5.50 nm from the group centre, limit 5.00 nm}} 4}

test matched-5p5nm {even devices 5.5 nm off centre either way fail, 5 nm pass} -body {
    lmap name {matched_a_5p5nm matched_a_minus_5p5nm matched_y_5p5nm matched_a_5nm} {
        verdict $name --interdigitated A B C
    }
} -result {{1 {{interdigitated A B C: A (2 stacks) centroid 5.50 nm from the group centre, limit 5.00 nm} {interdigitated A B C: B (2 stacks) centroid 5.50 nm from the group centre, limit 5.00 nm}}} {1 {{interdigitated A B C: A (2 stacks) centroid 5.50 nm from the group centre, limit 5.00 nm} {interdigitated A B C: B (2 stacks) centroid 5.50 nm from the group centre, limit 5.00 nm}}} {1 {{interdigitated A B C: A (2 stacks) centroid 5.50 nm from the group centre, limit 5.00 nm} {interdigitated A B C: B (2 stacks) centroid 5.50 nm from the group centre, limit 5.00 nm}}} {0 {}}}

test matched-centre-stack {a lone centre stack 5.5 nm off fails, 5 nm passes} -body {
    list [verdict matched_c_5p5nm --interdigitated A B C] [lines_like {C \(1 stack\)} matched_c_5nm --interdigitated A B C]
} -result {{1 {{interdigitated A B C: C (1 stack) centroid 5.50 nm from the group centre, limit 5.00 nm}}} {0 {{pass  interdigitated A B C: C (1 stack) centroid 5.00 nm from the group centre, limit 5.00 nm}}}}

test matched-lone-stacks {lone stacks pass in the innermost pair of places and fail one place further out} -body {
    list [lines_like {[BC] \(1 stack\)} matched_odd_clean --interdigitated A B C] [verdict matched_odd_out --interdigitated A B C]
} -result {{0 {{pass  interdigitated A B C: B (1 stack) centroid 750.00 nm from the group centre, limit 755.00 nm} {pass  interdigitated A B C: C (1 stack) centroid 750.00 nm from the group centre, limit 755.00 nm}}} {1 {{interdigitated A B C: A (2 stacks) centroid 750.00 nm from the group centre, limit 5.00 nm} {interdigitated A B C: B (1 stack) centroid 2250.00 nm from the group centre, limit 755.00 nm}}}}

test matched-short-stack {a stack missing a unit fails} -body {
    verdict matched_stack_short --interdigitated A B C
} -result {1 {{interdigitated A B C: stacks have unequal gate areas (1.000, 2.000 um2)}}}

test matched-dummy-missing {a row without its right dummy fails} -body {
    verdict matched_dummy_missing --interdigitated A B C
} -result {1 {{interdigitated A B C: row 2 (2.750, 4.500) to (9.250, 6.500) um has no A_dummyR at its right end}}}

test matched-absent {a device without stacks fails} -body {
    verdict matched_clean --interdigitated A B Z
} -result {1 {{interdigitated A B Z: no stacks named Z_f1 or Z_1_f1, ...}}}

test matched-usage {a group of one device or a device named twice is refused} -body {
    lmap names {A {A A}} {
        list [catch {exec $python $script [file join $work matched_clean.gds] --interdigitated {*}$names 2>@1} output] \
            [lindex [split $output \n] 0]
    }
} -result {{1 {guard_rings: --interdigitated needs two or more different device names}} {1 {guard_rings: --interdigitated needs two or more different device names}}}

# Devices and wells

test nmos-outside {an NMOS outside the p-tap ring fails} -body {
    verdict nmos_outside
} -result {1 {{device M5 (nmos) lies outside every p-tap ring}}}

test pmos-outside {a PMOS outside the n-tap ring fails} -body {
    verdict pmos_outside
} -result {1 {{device M6 (pmos) lies outside every n-tap ring}}}

test pmos-own-well {PMOS devices in a well apart from their ring's well fail} -body {
    lassign [verdict pmos_own_well] code findings
    list $code [llength $findings] [lindex $findings 0]
} -result {1 7 {device M4 (pmos) is inside n-tap ring 1 but not in its n-well}}

test straddle {a gate across the n-well edge fails} -body {
    verdict straddle
} -result {1 {{device M7 straddles the n-well edge at (13.450, 8.000) to (13.950, 10.000) um}}}

test thin-gate {a gate without the thick-oxide marker fails} -body {
    verdict thin_gate
} -result {1 {{gate at (2.750, 1.500) to (3.250, 3.500) um has no thick-oxide marker (hvi)}}}

test no-rings {a layout with no ring fails} -body {
    lassign [verdict no_rings] code findings
    list $code [lindex $findings 0]
} -result {1 {cell ring_case has no closed guard ring of p-tap or n-tap}}

# Unreadable inputs

test missing-file {a missing file fails} -body {
    verdict absent
} -result [list 1 [list "file [file join $work absent.gds] does not exist"]]

test garbled-file {a file that is not GDS fails} -body {
    verdict garbled
} -result [list 1 [list "[file join $work garbled.gds] is not a GDS file (no GDS header record)"]]

test truncated-file {a cut-off GDS fails} -body {
    lassign [check truncated] code findings last
    list $code [llength $findings] [string match "*truncated.gds cannot be read as GDS: *" [lindex $findings 0]] $last
} -result [list 1 1 1 "guard_rings: [file join $work truncated.gds]: 1 checks, 1 failed"]

test empty-library {a GDS without cells fails} -body {
    verdict empty
} -result [list 1 [list "[file join $work empty.gds] has no top cell"]]

test two-tops {two top cells without --cell fail} -body {
    verdict two_tops
} -result [list 1 [list "[file join $work two_tops.gds] has 2 top cells (ring_case, spare), choose one with --cell"]]

test two-tops-chosen {two top cells with --cell pass} -body {
    verdict two_tops --cell ring_case
} -result {0 {}}

test unknown-cell {a --cell that is not in the file fails} -body {
    verdict clean --cell nocell
} -result [list 1 [list "[file join $work clean.gds] has no cell nocell"]]

test no-arguments {a call without a GDS fails} -body {
    list [catch {exec $python $script 2>@1}] [lindex $::errorCode 0] [lindex $::errorCode 2]
} -result {1 CHILDSTATUS 1}

cleanupTests
