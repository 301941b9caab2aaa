# Magic DRC and netgen LVS of one cell

proc fail {message} {
    puts stderr "drc_lvs: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Join continuation lines and drop devices whose every terminal is on one
# net, as signoff drops shorted dummies before it compares
proc drop_shorted {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set kept {}
    set dropped 0
    foreach line $lines {
        if {[string match -nocase x* $line]} {
            set words [lrange [regexp -all -inline {\S+} $line] 1 end]
            set nets [lrange [lsearch -all -inline -not $words *=*] 0 end-1]
            if {[llength $nets] > 1 && [llength [lsort -unique $nets]] == 1} {
                incr dropped
                continue
            }
        }
        lappend kept $line
    }
    return [list [join $kept \n] $dropped]
}

if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh layout/rules/drc_lvs.tcl GDS CELL SCHEMATIC \[--work DIR\]"
    exit 2
}
lassign $argv gds cell schematic
set work [file join build drc_lvs $cell]
foreach {option value} [lrange $argv 3 end] {
    switch -- $option {
        --work {set work $value}
        default {fail "unknown option $option"}
    }
}

# Check tools and inputs
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set setup [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
foreach path [list $rcfile $setup] {
    if {![file readable $path]} {
        fail "no kit file $path"
    }
}
foreach tool {magic netgen} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
    fail "cell name \"$cell\" is not a plain identifier"
}
foreach path [list $gds $schematic] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
set channel [open $gds rb]
set head [read $channel 4]
close $channel
if {$head ne "\x00\x06\x00\x02"} {
    fail "$gds is not a GDS file"
}
if {![regexp -nocase -line "^\\.subckt\\s+$cell\\M" [slurp $schematic]]} {
    fail "$schematic has no subcircuit $cell"
}
set gds [file normalize $gds]
set schematic [file normalize $schematic]
file delete -force $work
file mkdir [file join $work ext]
set work [file normalize $work]

# Extract before the check, because a DRC run first leaves Magic
# extracting no NMOS devices from these cells
spit [file join $work check.tcl] [string map [list @GDS@ $gds @CELL@ $cell] {
if {[catch {
    gds read @GDS@
    if {[cellname list exists @CELL@] eq 0} {
        error "the GDS has no cell @CELL@"
    }
    load @CELL@
    select top cell
    expand
    extract path ext
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice -p ext -o @CELL@.extracted.spice

    flatten @CELL@_flat
    load @CELL@_flat
    select top cell
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC_COUNT [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "DRC_RULE [llength $boxes] $why"
    }
} message]} {
    puts "DRC_ERROR $message"
    exit 1
}
quit -noprompt
}]

puts "drc_lvs: magic extracts and checks $cell"
flush stdout
cd $work
set failed [catch {
    exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile check.tcl << {} 2>@1
} log]
spit magic.log $log
if {$failed || [regexp -line {^DRC_ERROR (.*)$} $log -> message]} {
    if {![info exists message]} {
        set message [lindex [split [string trim $log] \n] end]
    }
    fail "magic failed on $gds: $message"
}
if {![regexp -line {^DRC_COUNT (\d+)$} $log -> errors] || ![file readable $cell.extracted.spice]} {
    fail "magic gave no DRC count or no extracted netlist, see [file join $work magic.log]"
}
foreach {line count rule} [regexp -all -inline -line {^DRC_RULE (\d+) (.*)$} $log] {
    puts "drc_lvs: $count x $rule"
}

# Compare with netgen
lassign [drop_shorted [slurp $cell.extracted.spice]] layout dropped
spit $cell.layout.spice $layout\n
puts "drc_lvs: netgen compares $cell, $dropped shorted dummies dropped"
flush stdout
catch {
    exec netgen -batch lvs "$cell.layout.spice $cell" "$schematic $cell" $setup lvs.out > netgen.log 2>@1
}
if {![file readable lvs.out] || ![regexp -line {^Final result: (.*)$} [slurp lvs.out] -> verdict]} {
    fail "netgen gave no verdict, see [file join $work netgen.log]"
}

# A size that differs is only a property error to netgen's final line
set match [regexp {^Circuits match (uniquely|correctly)} $verdict]
if {[regexp -line {^Property errors were found} [slurp lvs.out]]} {
    set match 0
    append verdict " Property errors were found."
}

puts "drc_lvs: $cell: $errors DRC errors, LVS [expr {$match ? "match" : "mismatch"}] ($verdict)"
exit [expr {$errors == 0 && $match ? 0 : 1}]
