# Stacked choices, the trim statement, the trim study and trim.txt

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/dsz.tcl

set cases tests/cases/trim
set limits $cases/limits.toml
set out build/tests/trim
file delete -force $out
file mkdir $out

testConstraint builtTables [file isdirectory build/tables]

proc progress {text} {
    puts "trim.test: $text"
    flush stdout
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a tool in its own tclsh and return its exit status and output
proc run {args} {
    set status [catch {exec [info nameofexecutable] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# Size a case block of a blocks folder into the test's output folder
proc size {block {blocks ""}} {
    if {$blocks eq ""} {
        set blocks $::cases/blocks
    }
    lassign [run sizer/size.tcl $block --blocks $blocks --limits $::limits \
        --out $::out --pending tests/cases/sizer/pending_none.txt] status output
    puts $output
    return [list $status $output]
}

# Copy stackpair under build/tests/trim/NAME with the line that starts
# with a given text replaced, and return the blocks folder and the line
# number of the replaced statement
proc variant {name start line} {
    set lines [split [string trimright [slurp $::cases/blocks/stackpair/topology.tcl] \n] \n]
    set index [lsearch -glob $lines "$start*"]
    if {$index < 0} {
        error "variant $name: no line starts with '$start'"
    }
    lset lines $index $line
    set folder [file join $::out $name stackpair]
    file mkdir $folder
    set channel [open $folder/topology.tcl w]
    puts $channel [join $lines \n]
    close $channel
    file copy -force $::cases/blocks/stackpair/spec.tcl $folder/spec.tcl
    return [list [file join $::out $name] [expr {$index + 1}]]
}

proc load_error {path} {
    if {![catch {::dsz::topo::load $path} message]} {
        return "no error"
    }
    return $message
}

# Records of one kind in a predicted.txt, each as its key value pairs
proc records {path kind} {
    set found {}
    foreach line [split [slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $kind} {
            lappend found [lrange $words 1 end]
        }
    }
    return $found
}

set trimLine [lsearch -inline -glob [split [slurp $cases/blocks/stackpair/topology.tcl] \n] "trim *"]

progress "trim statement"

test trim-read {the trim statement keeps its devices, pins and numbers} -body {
    set trim [dict get [::dsz::topo::load $cases/blocks/stackpair/topology.tcl] trim]
    list [dict get $trim plus] [dict get $trim minus] [dict get $trim legs] [dict get $trim pedestal] \
        [dict get $trim pins] [dict get $trim branch] [dict get $trim nominal] \
        [dict get $trim samples] [dict get $trim seed]
} -result {MP1 MN1 {ML1 ML2 ML4 ML8} MLP {trim0 trim1 trim2 trim3} trimdiv 8 200 100001}

foreach {case old new message} {
    unknown_leg ML8 ML9 {trim: legs: unknown device 'ML9'}
    unknown_plus {plus MP1} {plus MP9} {trim: plus: unknown device 'MP9'}
    three_legs {ML4 ML8} ML4 {trim: 3 legs for 4 pins}
    five_legs {ML4 ML8} {ML4 ML8 MN3} {trim: 5 legs for 4 pins}
    no_pedestal {pedestal MLP} {pedestal MLQ} {trim: pedestal: unknown device 'MLQ'}
    no_branch {branch trimdiv} {branch trimsplit} {trim: unknown branch 'trimsplit'}
    switch_leg {ML4 ML8} {ML4 MT3} {trim: legs device MT3 has role switch}
    nominal_past {nominal 8} {nominal 16} {trim: nominal code '16' is not a whole number from 0 to 15}
    swapped_switches {MT2 MT3} {MT3 MT2} {trim: on switch MT3 does not join leg ML4's drain l2 to nsrc}
    odd_words {seed 100001} {seed} {odd number of option words: *}
    missing_key { samples 200} {} {trim: missing 'samples'}
    unknown_key {seed 100001} {seed 100001 step 0.5} {unknown option 'step' *}
} {
    test trim-statement-$case "a wrong or garbled trim statement stops with its file and line ($case)" -body {
        lassign [variant $case "trim " [string map [list $old $new] $trimLine]] blocks number
        load_error $blocks/stackpair/topology.tcl
    } -match glob -result "$out/$case/stackpair/topology.tcl:*: $message"
}

test trim-statement-line {the message names the trim statement's own line} -body {
    lassign [variant line_check "trim " [string map {ML8 ML9} $trimLine]] blocks number
    string match "$blocks/stackpair/topology.tcl:$number: *" [load_error $blocks/stackpair/topology.tcl]
} -result 1

test trim-statement-twice {a second trim statement stops with its file and line} -body {
    lassign [variant twice "row pfet MP0 MP1" "row pfet MP0 MP1\n$trimLine"] blocks number
    load_error $blocks/stackpair/topology.tcl
} -match glob -result "*/twice/stackpair/topology.tcl:*: trim given twice, first at */twice/stackpair/topology.tcl:*"

test trim-statement-sizer {the sizer stops on a wrong trim statement with its file and line} -constraints builtTables -body {
    lassign [variant sizer_stop "trim " [string map {{ML4 ML8} ML4} $trimLine]] blocks number
    lassign [size stackpair $blocks] status output
    list $status [string match "*$blocks/stackpair/topology.tcl:$number: trim: 3 legs for 4 pins*" $output]
} -result {1 1}

test trim-weights-binary {legs that are not binary stop the study with the trim statement's file and line} -body {
    lassign [variant not_binary "device ML4 " "device ML4 nfet d l2 g tn s vss b vss role mirror current {0.25 / trimdiv / 3} vds 1.1 vsb 0"] blocks number
    set block [::dsz::topo::load $blocks/stackpair/topology.tcl]
    list [catch {::dsz::trim::check_weights $block} message] $message
} -match glob -result [list 1 "*/not_binary/stackpair/topology.tcl:*: trim: leg ML4 carries 2.66667 units, not 4"]

test trim-weights-pedestal {a pedestal that leaves the sources apart at the nominal code stops the study} -body {
    lassign [variant short_pedestal "device MLP " "device MLP nfet d p0 g tn s vss b vss role mirror current {0.25 / trimdiv / 2} vds 2.0 vsb 0"] blocks number
    set block [::dsz::topo::load $blocks/stackpair/topology.tcl]
    list [catch {::dsz::trim::check_weights $block} message] $message
} -match glob -result [list 1 "*/short_pedestal/stackpair/topology.tcl:*: trim: pedestal MLP carries 4 units, not 8"]

test trim-weights-plus {a plus source that differs from the minus source at the nominal code stops the study} -body {
    lassign [variant low_plus "device MP1 " "device MP1 pfet d psrc g p0 s vdd b vdd role mirror current {1 + 0.125 / trimdiv} vds 0.6 vsb 0"] blocks number
    set block [::dsz::topo::load $blocks/stackpair/topology.tcl]
    list [catch {::dsz::trim::check_weights $block} message] $message
} -match glob -result [list 1 "*/low_plus/stackpair/topology.tcl:*: trim: MP1 carries 1.01562 of the reference, and MN1 with code 8 carries 1.03125"]

progress "code rule"

# Codes for errors given in steps of 0.4 %, nominal 8 of 16
proc codes {steps} {
    set result {}
    foreach count $steps {
        lappend result [::dsz::trim::code [expr {$count * 0.004}] 0.004 8 16]
    }
    return $result
}

test trim-code-edges {an error just past each rounding edge takes the next code, just inside it keeps the code} -body {
    codes {0.499 0.501 -0.499 -0.501 1.499 1.501 -1.499 -1.501}
} -result {8 9 8 7 9 10 7 6}

test trim-code-clamps {errors inside and past both ends of the codes clamp to 0 and 15} -body {
    codes {6.499 6.501 7.499 7.501 9.0 -7.499 -7.501 -8.499 -8.501 -12.0}
} -result {14 15 15 15 15 1 0 0 0 0}

test trim-code-garbled {an error or step that is no number, or a step of zero, fails} -body {
    set result {}
    foreach {error step} {0.001 0 0.001 -0.004 word 0.004 0.001 word} {
        lappend result [catch {::dsz::trim::code $error $step 8 16}]
    }
    set result
} -result {1 1 1 1}

test trim-bits {a code's bits read from the highest pin down} -body {
    list [::dsz::trim::bits 8 4] [::dsz::trim::bits 9 4] [::dsz::trim::bits 6 4] [::dsz::trim::bits 15 4]
} -result {1000 1001 0110 1111}

progress "worst residue"

test trim-worst-orders {the worst residue is the greatest magnitude, whichever comes first} -body {
    list [::dsz::trim::worst {0.003 -0.005}] [::dsz::trim::worst {-0.005 0.003}] \
        [::dsz::trim::worst {0.005 -0.003}] [::dsz::trim::worst {-0.003 0.005}] \
        [::dsz::trim::worst {0.002 0.004 0.001}] [::dsz::trim::worst {0.001 0.004 0.002}]
} -result {0.005 0.005 0.005 0.005 0.004 0.004}

test trim-worst-garbled {no residues, or one that is no number, fail} -body {
    list [catch {::dsz::trim::worst {}} message] $message [catch {::dsz::trim::worst {0.001 nan0}}]
} -result {1 {no errors to judge} 1}

progress "trim.txt"

# A study as the sizer records it, with a step of 0.15625 %
proc example_study {} {
    set codes [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set codes $code [dict create bits [::dsz::trim::bits $code 4] \
            ratio [expr {0.9875 + 0.0015625 * $code}]]
    }
    return [dict create step 0.0015625 nominal 8 pins {trim0 trim1 trim2 trim3} \
        reference 3e-07 measure tt codes $codes]
}

test trim-table-round-trip {trim.txt reads back to the step, the nominal code and every code's bits and ratio} -body {
    set study [example_study]
    set block [dict create name stackpair]
    ::dsz::output::trim $out/round_trip.txt $block $study
    set table [::dsz::trim::read_table $out/round_trip.txt]
    set problems {}
    if {abs([dict get $table step] - 0.15625) > 1e-9 || [dict get $table nominal] != 8} {
        lappend problems "rule [dict get $table step] [dict get $table nominal]"
    }
    dict for {code entry} [dict get $study codes] {
        set read [dict get $table codes $code]
        if {[dict get $read bits] ne [dict get $entry bits]
            || abs([dict get $read ratio] - [dict get $entry ratio]) > 1e-6} {
            lappend problems "code $code: $read"
        }
    }
    list [dict size [dict get $table codes]] $problems
} -result {16 {}}

test trim-table-format {trim.txt starts with a header that names its writer and has one .param line for ngspice} -body {
    set lines [split [string trimright [slurp $out/round_trip.txt] \n] \n]
    set others [lsearch -all -inline -not -glob $lines {\**}]
    list [lindex $lines 0] $others
} -result {{* trim table of stackpair, written by sizer/write.tcl} {{.param trim_step_pct = 0.15625 trim_nominal = 8}}}

test trim-table-good-case {a hand-written table reads} -body {
    set table [::dsz::trim::read_table $cases/table_good.txt]
    list [dict get $table step] [dict get $table nominal] [dict get $table codes 9]
} -result {0.125 8 {bits 1001 ratio 1.001250}}

foreach {case message} {
    table_no_param {table_no_param.txt: no .param line with the rule}
    table_missing_code {table_missing_code.txt: 15 codes, not a power of two}
    table_garbled_ratio {table_garbled_ratio.txt:8: ratio '0.99x25' is not a number}
    table_step_word {table_step_word.txt:21: step 'step' or nominal code '8' is not usable}
    table_stray_line {table_stray_line.txt:19: cannot parse 'code 16 bits 10000 ratio 1.01'}
    table_two_params {table_two_params.txt:22: second .param line}
} {
    test trim-$case "a garbled trim table fails with its file and line ($case)" -body {
        list [catch {::dsz::trim::read_table $cases/$case.txt} message] $message
    } -match glob -result [list 1 "*$message"]
}

test trim-table-missing {a trim table that does not exist fails} -body {
    catch {::dsz::trim::read_table $out/none.txt}
} -result 1

progress "sizing the stacked pair and the weak-inversion pair"

if {[testConstraint builtTables]} {
    lassign [size stackpair] stackStatus stackOutput
    lassign [size weakpair] weakStatus weakOutput
    lassign [run sizer/write.tcl stackpair --blocks $cases/blocks --out $out] writeStatus writeOutput
    puts $writeOutput
}

test trim-stack-table {a chosen stack is sized from the stack table, its length key the unit count} -constraints builtTables -body {
    set record [lindex [lsearch -all -inline -regexp [records $out/stackpair/predicted.txt size] {^device MN3 }] 0]
    set handle [::dsz::table::open [dict get $record table]]
    set axis [::dsz::table::info $handle vgs]
    set curve [::dsz::table::curve $handle [dict get $record stack] [dict get $record wf] \
        [dict get $record vsb] [dict get $record vds] id_w]
    set low [lsearch -real $axis [dict get $record lo]]
    set idw [expr {[lindex $curve $low] + [dict get $record weight] * ([lindex $curve $low+1] - [lindex $curve $low])}]
    set width [expr {[dict get $record id] / $idw}]
    puts "stack table: ID/W $idw A/um, width $width um; recorded [dict get $record exact] um"
    list [dict get $record stack] [dict get $record L] [::dsz::table::info $handle kind] \
        [expr {abs($width / [dict get $record exact] - 1.0) < 0.005}]
} -result {8 20 stack 1}

test trim-stack-provenance {check-provenance re-derives every chosen stack and the netlist's series units} -constraints builtTables -body {
    lassign [run sizer/check_provenance.tcl stackpair --build $out] status output
    puts $output
    list $writeStatus $status [lindex [split $output \n] end] \
        [regexp -line {^XMN0_8 MN0_n7 iref vss vss \S+ L=20 W=2 } [slurp $out/stackpair/stackpair.spice]]
} -result {0 0 {check-provenance: 22 compared, 0 failed} 1}

test trim-stack-off-grid {a stack count that the stack table does not hold stops the sizer with its file and line} -constraints builtTables -body {
    lassign [variant off_grid "choose nmir" "choose nmir gmid {5} L {20} wf {2} stack {8 3}"] blocks number
    lassign [size stackpair $blocks] status output
    list $status [string match "*$blocks/stackpair/topology.tcl:$number: choose nmir: stack 3 is not on the grid of *nfet_g5v0d10v5.stack.tbl (2 4 8)*" $output]
} -result {1 1}

test trim-stack-bad-word {a stack count that is no whole number stops with its file and line} -body {
    lassign [variant stack_word "choose nmir" "choose nmir gmid {5} L {20} wf {2} stack {8 two}"] blocks number
    string match "*/stackpair/topology.tcl:$number: choose nmir: stack count 'two' is not a whole number above zero" \
        [load_error $blocks/stackpair/topology.tcl]
} -result 1

test trim-weak-refused {the study refuses a weak-inversion pair of single devices, with its figures} -constraints builtTables -body {
    set sizes [records $out/weakpair/predicted.txt size]
    set mirror [lindex [lsearch -all -inline -regexp $sizes {^device MN1 }] 0]
    set source [lindex [lsearch -all -inline -regexp $sizes {^device MP1 }] 0]
    list $weakStatus [dict get $mirror stack] [dict get $mirror L] [dict get $mirror W] [dict get $source W] \
        [regexp {trim: balance_pct [0-9.]+ at \S+ \(worst residue [0-9.]+% plus half of the [0-9.]+% step\) exceeds 0.750} $weakOutput]
} -result {1 1 8 12 14 1}

test trim-stack-accepted {the study accepts the stacked pair and predicts both figures at every corner} -constraints builtTables -body {
    set balance {}
    set untrimmed {}
    foreach record [records $out/stackpair/predicted.txt figure] {
        switch -- [dict get $record name] {
            balance_pct { dict set balance [dict get $record corner] [dict get $record value] }
            untrimmed_pct { dict set untrimmed [dict get $record corner] [dict get $record value] }
        }
    }
    set worst [tcl::mathfunc::max {*}[dict values $balance]]
    puts "stackpair: balance_pct $balance, untrimmed_pct $untrimmed"
    list $stackStatus [lsort [dict keys $balance]] [lsort [dict keys $untrimmed]] [expr {$worst <= 0.75}]
} -result {0 {ff_cold ff_hot ss_cold ss_hot tt} {ff_cold ff_hot ss_cold ss_hot tt} 1}

test trim-study-divider {the study sets the branch to the finest step that reaches the widest error} -constraints builtTables -body {
    set rule [lindex [records $out/stackpair/predicted.txt trim] 0]
    set branch [lindex [records $out/stackpair/predicted.txt branch] 0]
    set step [expr {0.25 / [dict get $rule ratio] / 8}]
    list [dict get $rule ratio] [dict get $branch divider] [expr {7 * $step >= [dict get $rule width]}] \
        [expr {abs([dict get $rule step] / $step - 1.0) < 0.05}]
} -result {20 20 1 1}

test trim-sized-table {the written trim.txt carries the study's step and every code's ratio} -constraints builtTables -body {
    set table [::dsz::trim::read_table $out/stackpair/trim.txt]
    set rule [lindex [records $out/stackpair/predicted.txt trim] 0]
    set codes [records $out/stackpair/predicted.txt trim_code]
    set problems {}
    foreach code $codes {
        set read [dict get $table codes [dict get $code code]]
        if {[dict get $read bits] ne [dict get $code bits] || abs([dict get $read ratio] - [dict get $code ratio]) > 1e-6} {
            lappend problems $code
        }
    }
    list [llength $codes] $problems [expr {abs([dict get $table step] - 100.0 * [dict get $rule step]) < 1e-4}] \
        [dict get $table nominal] [dict get $table codes 8 bits]
} -result {16 {} 1 8 1000}

progress "decode in the writer"

test trim-decode-netlist {the writer takes every on and dump gate from its decode of the bit} -constraints builtTables -body {
    set gates {}
    foreach line [split [slurp $out/stackpair/stackpair.spice] \n] {
        if {[regexp {^X(M[TD][0-3]) \S+ (\S+) } $line -> name gate]} {
            lappend gates $name $gate
        }
    }
    set gates
} -result {MT0 trim0 MT1 trim1 MT2 trim2 MT3 trim3 MD0 trim0b MD1 trim1b MD2 trim2b MD3 trim3b}

test trim-decode-inverted {an inverted decode moves the netlist's gates and leaves the study alone} -constraints builtTables -body {
    set block [::dsz::topo::load $cases/blocks/stackpair/topology.tcl]
    set sizes [::dsz::output::read_sizes $out/stackpair/sizes.tcl]
    rename ::dsz::output::trim_gates ::dsz::output::kept_gates
    proc ::dsz::output::trim_gates {block bit} {
        return [lreverse [::dsz::output::kept_gates $block $bit]]
    }
    set units [::dsz::output::units $block $sizes]
    set first [lsearch -inline -index 1 [lmap unit $units {list [dict get $unit g] [dict get $unit name]}] MT0]
    proc ::dsz::output::trim_gates {block bit} {
        error "the study called the writer's decode"
    }
    set values [dict create trimdiv [dict get [lindex [records $out/stackpair/predicted.txt branch] 0] divider]]
    set block [::dsz::topo::resolve $block $values]
    set prediction [::dsz::engine::predict $block $sizes tt]
    set failed [catch {::dsz::trim::samples $block [dict create tt $prediction] 0.0015} message]
    rename ::dsz::output::trim_gates {}
    rename ::dsz::output::kept_gates ::dsz::output::trim_gates
    list $first $failed
} -result {{trim0b MT0} 0}

progress "one sample by hand"

# Standard-normal draws of one seed, two uniform values each
proc hand_normals {seed count} {
    expr {srand($seed)}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set first [expr {rand()}]
        set second [expr {rand()}]
        lappend values [expr {sqrt(-2.0 * log($first)) * cos(2.0 * 3.141592653589793 * $second)}]
    }
    return $values
}

test trim-hand-sample {the study's error of one sample equals gm times threshold shift summed by hand along the mirrors} -constraints builtTables -body {
    set block [::dsz::topo::load $cases/blocks/stackpair/topology.tcl]
    set sizes [::dsz::output::read_sizes $out/stackpair/sizes.tcl]
    set values [dict create trimdiv [dict get [lindex [records $out/stackpair/predicted.txt branch] 0] divider]]
    set block [::dsz::topo::resolve $block $values]
    set prediction [::dsz::engine::predict $block $sizes tt]
    set study [::dsz::trim::samples $block [dict create tt $prediction] 0.0015]
    set studied [lindex [dict get $study measured] 2]

    # draw the third sample's threshold shifts in topology order
    set names {MN0 MN1 MN2 MN3 MP0 MP1 MPT MPT2 MNT ML1 ML2 ML4 ML8 MLP}
    set shift [dict create]
    foreach name $names draw [hand_normals [expr {100001 + 2}] [llength $names]] {
        set size [dict get $sizes $name]
        set type [expr {[string index $name 1] eq "P" ? "pfet" : "nfet"}]
        set avt [dict get [::dsz::mismatch::read build/tables/tt/${type}_g5v0d10v5.mismatch] avt]
        set area [expr {[dict get $size nf] * [dict get $size wf] * [dict get $size L] * [dict get $size stack]}]
        dict set shift $name [expr {$draw * $avt / sqrt($area)}]
    }
    foreach name $names {
        set gm($name) [dict get $prediction ops $name gm]
        set id($name) [dict get $prediction ops $name id]
    }

    # a mirror output gains gm times its diode's shift less its own
    proc out {name diode feed} {
        upvar 1 gm gm shift shift
        expr {$gm($name) * ([dict get $shift $diode] - [dict get $shift $name]) + $gm($name) / $gm($diode) * $feed}
    }
    set dN1 [out MN1 MN0 0.0]
    set dN2 [out MN2 MN0 0.0]
    set dN3 [out MN3 MN0 0.0]
    set dT2 [out MPT2 MPT $dN3]
    set dL8 [out ML8 MNT $dT2]
    set dLP [out MLP MNT $dT2]
    set dP1 [out MP1 MP0 [expr {$dN2 + $dLP}]]
    set nominal [expr {($id(MP1) - $id(MN1) - $id(ML8)) / 3e-7}]
    set hand [expr {$nominal + ($dP1 - $dN1 - $dL8) / 3e-7}]
    puts [format "sample 3: nominal %.5f%%, study %.5f%%, hand %.5f%%" \
        [expr {100 * $nominal}] [expr {100 * $studied}] [expr {100 * $hand}]]
    list [expr {abs($hand - $nominal) > 1e-4}] [expr {abs($studied - $hand) <= 0.01 * abs($hand - $nominal)}]
} -result {1 1}

# Balance of the sized cell at code 8 without mismatch, from one ngspice
# operating point at tt, as a share of the reference
proc simulated_nominal {} {
    set folder [file join $::out nominal]
    file mkdir $folder
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [file join $folder nominal.sp]
    set channel [open $deck w]
    puts $channel "* dsm_iref at code 8 without mismatch"
    puts $channel ".lib \"$library\" tt"
    puts $channel ".include \"[file normalize build/dsm_iref/dsm_iref.spice]\""
    puts $channel ".temp 27"
    puts $channel "Vdd vdd 0 3.3\nVss vss 0 0\nIref vdd iref 300n"
    puts $channel "Xdut vdd vss iref x vcm sup sdn trim0 trim1 trim2 trim3 dsm_iref"
    puts $channel "Vx x vss 1.1\nVvcm vcm vss 1.1\nVsup sup vss 0\nVsdn sdn vss 0"
    puts $channel "Vtrim0 trim0 vss 0\nVtrim1 trim1 vss 0\nVtrim2 trim2 vss 0\nVtrim3 trim3 vss 3.3"
    puts $channel ".control\nset num_threads=1\nop\nlet difference = i(vvcm)\necho \"nominal difference $&difference\"\nquit\n.endc\n.end"
    close $channel
    set status [catch {exec ngspice -b $deck 2>@1} output]
    if {![regexp -line {^nominal difference (\S+)$} $output -> amps]} {
        error "nominal.sp gave no difference: [string range $output end-400 end]"
    }
    return [expr {$amps / 300e-9}]
}

test trim-nominal {the study's balance at code 8 at tt equals an ngspice operating point within 0.1% of the reference} -constraints builtTables -body {
    set ratio ""
    foreach line [split [slurp build/dsm_iref/trim.txt] \n] {
        regexp {^\* code 8 bits \S+ ratio (\S+)$} $line -> ratio
    }
    if {$ratio eq ""} {
        error "build/dsm_iref/trim.txt has no ratio at code 8"
    }
    set predicted [expr {1.0 - $ratio}]
    set simulated [simulated_nominal]
    progress [format "nominal balance at code 8, tt: %.4f%% predicted, %.4f%% simulated" \
        [expr {100 * $predicted}] [expr {100 * $simulated}]]
    expr {abs($predicted - $simulated) <= 0.001}
} -result 1

test trim-draws-repeat {a sample draws the same shifts every time and another sample draws others} -body {
    set block [::dsz::topo::load $cases/blocks/stackpair/topology.tcl]
    set first [::dsz::trim::draws $block 1]
    set again [::dsz::trim::draws $block 1]
    set second [::dsz::trim::draws $block 2]
    list [dict size $first] [expr {$first eq $again}] [expr {$first ne $second}] \
        [expr {[dict get $first MN0] == [lindex [hand_normals 100001 1] 0]}]
} -result {14 1 1 1}

cleanupTests
