# Topology, spec and limits readers

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach part {toml wiring topology output layout} {
    source sizer/$part.tcl
}
set cases tests/cases/topology
set limits [::dsz::toml::read signoff/channel.limits.toml]

proc load_error {path} {
    if {![catch {::dsz::topo::load $path} message]} {
        return "no error"
    }
    return $message
}

puts "topology reader"

test topology-good {a good block loads with its group unit} -body {
    set block [::dsz::topo::load $cases/good.tcl]
    list [dict get $block name] [dict get $block groups sink unit] [dict get $block order]
} -result {pairtest MN1 {MN1 MN2}}

test topology-unknown-net {a net that is no port, node or pin names file and line} -body {
    load_error $cases/unknown_net.tcl
} -match glob -result {*unknown_net.tcl:12: device MN2: net 'nowhere' is neither a port nor a node}

test topology-unknown-type {an unknown device type names file and line} -body {
    load_error $cases/unknown_type.tcl
} -match glob -result {*unknown_type.tcl:12: device MN2: unknown type 'xfet'}

test topology-unknown-device {a group naming an unknown device stops} -body {
    load_error $cases/unknown_device.tcl
} -match glob -result {*unknown_device.tcl:13: group sink: unknown device 'MN3'}

test topology-unplaced {a device in no row stops} -body {
    load_error $cases/unplaced.tcl
} -match glob -result {*unplaced.tcl: device MN2 is in no row}

test topology-garbled {an unbalanced brace stops with the line where the command began} -body {
    load_error $cases/garbled.tcl
} -match glob -result {*garbled.tcl:12: command not complete at end of file}

test topology-hold {a held net level is read} -body {
    dict get [::dsz::topo::load $cases/hold_good.tcl] holds
} -result {out 0.5}

test topology-hold-unknown {a held net that is no port, node or pin names file and line} -body {
    load_error $cases/hold_unknown.tcl
} -match glob -result {*hold_unknown.tcl:20: hold: net 'nowhere' is neither a port nor a node}

test topology-hold-twice {a net held twice stops} -body {
    load_error $cases/hold_twice.tcl
} -match glob -result {*hold_twice.tcl:21: hold out given twice}

test topology-hold-text {a held level that is no number stops} -body {
    load_error $cases/hold_text.tcl
} -match glob -result {*hold_text.tcl:20: hold out: level 'high' is not a number}

test topology-bad-choice {a choice that is not a number stops} -body {
    load_error $cases/bad_choice.tcl
} -match glob -result {*bad_choice.tcl:14: choose sink: gmid value 'eight' is not a positive number}

test topology-missing {a missing file stops} -body {
    load_error $cases/absent.tcl
} -match glob -result {*absent.tcl: no such file}

puts "interdigitate statements"

# Write the stack block with its last rows and the given statements
proc stack_case {name lines} {
    global cases
    set channel [open $cases/stacks.tcl r]
    set text [read $channel]
    close $channel
    return [makeFile "$text[join $lines \n]" $name.tcl]
}

proc stack_error {name lines} {
    set message [load_error [stack_case $name $lines]]
    removeFile $name.tcl
    return $message
}

set stackRows {{row nfet MN3 MN4} {row nfet MN5}}

test interdigitate-good {a statement that names one row's devices reaches that row alone} -body {
    set block [::dsz::topo::load [stack_case interdigitate_good [concat $stackRows {{interdigitate MN4 MN3}}]]]
    set sizes [dict create]
    foreach name {MN1 MN2 MN3 MN4} {
        dict set sizes $name {L 4 wf 2 nf 1 stack 2}
    }
    dict set sizes MN5 {L 1 wf 1 nf 1 stack 1}
    list [lmap statement [dict get $block interdigitated] {dict get $statement devices}] \
        [lmap row [::dsz::output::layout_rows $block $sizes] {
            expr {[dict exists $row interdigitate] ? [dict get $row interdigitate] : "-"}
        }]
} -result {{{MN4 MN3}} {- {MN4 MN3} -}} -cleanup {
    removeFile interdigitate_good.tcl
}

test interdigitate-one {a statement of one device, or of one braced word, is refused} -body {
    list [stack_error interdigitate_one [concat $stackRows {{interdigitate MN3}}]] \
        [stack_error interdigitate_braced [concat $stackRows {{interdigitate {MN3 MN4}}}]] \
        [stack_error interdigitate_none [concat $stackRows {interdigitate}]]
} -match glob -result {{*interdigitate_one.tcl:31: interdigitate needs two devices at least} {*interdigitate_braced.tcl:31: interdigitate needs two devices at least} {*interdigitate_none.tcl:31: interdigitate needs two devices at least}}

test interdigitate-repeated {a device named twice in a statement is refused} -body {
    stack_error interdigitate_repeated [concat $stackRows {{interdigitate MN3 MN4 MN3}}]
} -match glob -result {*interdigitate_repeated.tcl:31: interdigitate: device MN3 is named twice}

test interdigitate-unknown {an unknown device is refused} -body {
    stack_error interdigitate_unknown [concat $stackRows {{interdigitate MN3 MN6}}]
} -match glob -result {*interdigitate_unknown.tcl:31: interdigitate: unknown device 'MN6'}

test interdigitate-groups {devices of two groups are refused in either order} -body {
    list [stack_error interdigitate_groups [concat $stackRows {{interdigitate MN2 MN3}}]] \
        [stack_error interdigitate_swapped [concat $stackRows {{interdigitate MN3 MN2}}]]
} -match glob -result {{*interdigitate_groups.tcl:31: interdigitate: MN2 is in group mirror and MN3 in group sink} {*interdigitate_swapped.tcl:31: interdigitate: MN3 is in group sink and MN2 in group mirror}}

test interdigitate-ungrouped {a device in no group is refused} -body {
    stack_error interdigitate_ungrouped {{row nfet MN3 MN4 MN5} {interdigitate MN3 MN4 MN5}}
} -match glob -result {*interdigitate_ungrouped.tcl:30: interdigitate: device MN5 is in no group}

test interdigitate-twice {a device in two statements is refused} -body {
    stack_error interdigitate_twice [concat $stackRows {{interdigitate MN3 MN4} {interdigitate MN4 MN3}}]
} -match glob -result {*interdigitate_twice.tcl:32: interdigitate: device MN4 is already interdigitated at *interdigitate_twice.tcl:31}

test interdigitate-row {a statement one device short of its row, or one row short, is refused} -body {
    list [stack_error interdigitate_short {{row nfet MN3 MN4 MN5} {interdigitate MN3 MN4}}] \
        [stack_error interdigitate_split {{row nfet MN3} {row nfet MN4 MN5} {interdigitate MN3 MN4}}]
} -match glob -result {{*interdigitate_short.tcl:30: interdigitate MN3 MN4: no row holds exactly these devices} {*interdigitate_split.tcl:31: interdigitate MN3 MN4: no row holds exactly these devices}}

test interdigitate-centroid {a statement over a centroid pair is refused} -body {
    stack_error interdigitate_centroid [concat $stackRows {{centroid MN3 MN4} {interdigitate MN3 MN4}}]
} -match glob -result {*interdigitate_centroid.tcl:32: interdigitate MN3 MN4: the row also holds the centroid pair MN3 MN4}

puts "aspect statements"

# Sizes of the stack block, two units a stack in the matched groups
set stackSizes [dict create MN5 {L 1 wf 1 nf 1 stack 1}]
foreach name {MN1 MN2 MN3 MN4} {
    dict set stackSizes $name {L 4 wf 2 nf 1 stack 2}
}

test aspect-good {a target reaches every row of the layout writer with its file and line, and no statement gives the default of 1} -body {
    set block [::dsz::topo::load [stack_case aspect_good [concat $stackRows {{aspect 1.5}}]]]
    set plain [::dsz::topo::load [stack_case aspect_absent $stackRows]]
    list [lsort -unique [lmap row [::dsz::output::layout_rows $block $stackSizes] {dict get $row aspect}]] \
        [lsort -unique [lmap row [::dsz::output::layout_rows $plain $stackSizes] {dict get $row aspect}]]
} -match glob -result {{{target 1.5 where *aspect_good.tcl:31}} {{target 1 where {*aspect_absent.tcl: no aspect statement, so the default}}}} -cleanup {
    removeFile aspect_good.tcl
    removeFile aspect_absent.tcl
}

test aspect-garbled {a statement with no number, a word, zero, a negative or two numbers is refused} -body {
    lmap line {aspect {aspect square} {aspect 0} {aspect -1} {aspect 1 2}} {
        stack_error aspect_garbled [concat $stackRows [list $line]]
    }
} -match glob -result {{*aspect_garbled.tcl:31: aspect needs one target, the width over the height} {*aspect_garbled.tcl:31: aspect: target 'square' is not a positive number} {*aspect_garbled.tcl:31: aspect: target '0' is not a positive number} {*aspect_garbled.tcl:31: aspect: target '-1' is not a positive number} {*aspect_garbled.tcl:31: aspect needs one target, the width over the height}}

test aspect-twice {a statement given twice is refused at the second} -body {
    stack_error aspect_twice [concat $stackRows {{aspect 1} {aspect 2}}]
} -match glob -result {*aspect_twice.tcl:32: aspect given twice, first at *aspect_twice.tcl:31}

test aspect-unmet {a target that no placement meets stops the layout writer at the statement} -body {
    set block [::dsz::topo::load [stack_case aspect_unmet [concat $stackRows {{aspect 50}}]]]

    # Leave out vdd, which no device of the case uses
    set ports [lsearch -all -inline -not [dict get $block ports] vdd]
    catch {
        ::dsz::layout::write [file join [temporaryDirectory] aspect_unmet_layout.tcl] stacktest $ports \
            [::dsz::output::layout_devices $block $stackSizes] [::dsz::output::layout_rows $block $stackSizes]
    } message
    set message
} -match glob -result {layout: *aspect_unmet.tcl:31: aspect 50: no placement comes within a factor of 2 of the target, and the nearest is too tall at *} -cleanup {
    removeFile aspect_unmet.tcl
}

test aspect-default-unmet {a block without a statement whose rows cannot come within 2 to 1 of square stops the writer at its file} -body {
    set block [::dsz::topo::load [stack_case aspect_default $stackRows]]

    # Fingers of 20 um make every row far taller than the case is wide
    set tallSizes [dict create MN5 {L 0.5 wf 20 nf 1 stack 1}]
    foreach name {MN1 MN2 MN3 MN4} {
        dict set tallSizes $name {L 0.5 wf 20 nf 1 stack 2}
    }
    set ports [lsearch -all -inline -not [dict get $block ports] vdd]
    catch {
        ::dsz::layout::write [file join [temporaryDirectory] aspect_default_layout.tcl] stacktest $ports \
            [::dsz::output::layout_devices $block $tallSizes] [::dsz::output::layout_rows $block $tallSizes]
    } message
    file delete [file join [temporaryDirectory] aspect_default_layout.tcl]
    set message
} -match glob -result {layout: *aspect_default.tcl: no aspect statement, so the default: aspect 1: no placement comes within a factor of 2 of the target, and the nearest is too tall at *} -cleanup {
    removeFile aspect_default.tcl
}

puts "spec against the lock"

test spec-good {the OTA entries equal the locked rows} -body {
    ::dsz::topo::check_spec [::dsz::topo::load_spec tests/cases/spec_good.tcl] $limits dsm_ota
} -result {}

test spec-project {the project's own spec equals the locked rows} -body {
    ::dsz::topo::check_spec [::dsz::topo::load_spec blocks/dsm_ota/spec.tcl] $limits dsm_ota
} -result {}

test spec-limit-differs {a limit just off the lock is refused} -body {
    ::dsz::topo::check_spec [::dsz::topo::load_spec tests/cases/spec_limit_differs.tcl] $limits dsm_ota
} -match glob -result {*ota_gain min 69.9 differs from the lock's 70*}

test spec-missing-row {a locked row with no entry is refused} -body {
    ::dsz::topo::check_spec [::dsz::topo::load_spec tests/cases/spec_missing_row.tcl] $limits dsm_ota
} -result {{locked row ota_pm of dsm_ota has no spec entry}}

test spec-foreign-row {an entry for another cell's row is refused} -body {
    join [::dsz::topo::check_spec [::dsz::topo::load_spec tests/cases/spec_foreign_row.tcl] $limits dsm_ota]
} -match glob -result {*comparator_rise is not a locked row of dsm_ota}

test spec-bound-swapped {a max row written as min is refused} -body {
    ::dsz::topo::check_spec [::dsz::topo::load_spec tests/cases/spec_bound_swapped.tcl] $limits dsm_ota
} -match glob -result {*ota_supply bound 'min' differs from the lock*}

puts "limits reader"

test toml-corners {the five signoff corners are read in order} -body {
    set names {}
    foreach corner [::dsz::toml::array $limits corner] {
        lappend names [dict get $corner name]
    }
    set names
} -result {tt ss_cold ss_hot ff_cold ff_hot}

test toml-garbled {a line that is no key, value or header names file and line} -setup {
    set path [makeFile "kind = \"analog\"\nthis is not toml\n" garbled.toml]
} -body {
    catch {::dsz::toml::read $path} message
    set message
} -match glob -result {*garbled.toml:2: cannot parse 'this is not toml'} -cleanup {
    removeFile garbled.toml
}

test toml-missing {a missing limits file stops} -body {
    catch {::dsz::toml::read tests/cases/absent.toml} message
    set message
} -match glob -result {*absent.toml: no such file}

cleanupTests
