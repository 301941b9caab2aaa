# Layout report tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root layout report.py]
set generator [file join $root tests cases layout_report make_cases.py]
set work [file join $root build tests layout_report]

# Pick the Python that has klayout
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}
set pythonStatus [catch {exec $python -c {import klayout.db, klayout.lay} 2>@1} pythonMessage]
puts "layout_report.test: python is $python"

# Build the cases afresh
file delete -force $work
file mkdir $work
set casesStatus [catch {exec $python $generator $work 2>@1} casesMessage]
puts $casesMessage

# Run the report on one case, giving its exit code and last line
proc report {name args} {
    set path [file join $::work $name]
    if {[file extension $path] eq ""} {
        append path .gds
    }
    set status [catch {exec $::python $::script $path {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error "report.py did not run on $name: $output"
        }
        set code [lindex $errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set last [lindex [split [string trimright $output \n] \n] end]
    puts "  [string trim "$name $args"]: exit $code, $last"
    list $code $last
}

# Give the figures of a case as a dict, or fail
proc figures {name args} {
    lassign [report $name {*}$args] code last
    if {$code != 0} {
        error "report.py failed on $name: $last"
    }
    lrange $last 1 end
}

# Compare each figure with its hand value within one unit of its last printed digit
proc compare {figures expected} {
    set digits {width_um 0.001 height_um 0.001 area_um2 0.001 aspect 0.0001 gate_um2 0.001 gate_over_box 0.00001}
    set wrong {}
    foreach {key value} $expected {
        set have [dict get $figures $key]
        if {abs($have - $value) > [dict get $digits $key]} {
            lappend wrong "$key $have, hand $value"
        }
    }
    return $wrong
}

# Read the width, height and comment of a PNG
proc png_facts {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    binary scan $data a8x8IuIu signature width height
    set stamped [expr {[string first "tEXtComment\x00written by layout/report.py " $data] > 0}]
    list [expr {$signature eq "\x89PNG\r\n\x1a\n"}] $width $height $stamped
}

test python-klayout {the chosen Python imports klayout.db and klayout.lay} -body {
    list $pythonStatus $pythonMessage
} -result {0 {}}

test cases-built {the generator writes every case} -body {
    set missing {}
    foreach name {tall wide two_gates array overlap tap thin no_gate empty two_tops garbled truncated} {
        if {![file exists [file join $work $name.gds]]} {
            lappend missing $name
        }
    }
    list $casesStatus $missing
} -result {0 {}}

# Box, aspect and gate area

test tall {a 4 x 10 um cell with a 2 x 1 um gate} -body {
    compare [figures tall] {width_um 4 height_um 10 area_um2 40 aspect 2.5 gate_um2 2 gate_over_box 0.05}
} -result {}

test wide {a 10 x 4 um cell gives the same aspect as the tall one} -body {
    compare [figures wide] {width_um 10 height_um 4 area_um2 40 aspect 2.5 gate_um2 2 gate_over_box 0.05}
} -result {}

test cell-name {the line begins with the cell name} -body {
    lindex [report tall] 1 0
} -result report_case

test two-gates {a 1 um2 gate in a subcell and a 3 um2 gate at the top add up} -body {
    compare [figures two_gates] {width_um 10 height_um 5 area_um2 50 aspect 2 gate_um2 4 gate_over_box 0.08}
} -result {}

test array {every member of an instance array counts} -body {
    compare [figures array] {width_um 7 height_um 4 area_um2 28 aspect 1.75 gate_um2 3 gate_over_box 0.107143}
} -result {}

test overlap {poly and diff drawn twice over one gate count once} -body {
    compare [figures overlap] {gate_um2 2 gate_over_box 0.05}
} -result {}

test tap {poly over a tap, on diff or not, does not count} -body {
    compare [figures tap] {width_um 4 height_um 10 gate_um2 2 gate_over_box 0.05}
} -result {}

test thin {a gate outside hvi widens the box but adds no gate area} -body {
    compare [figures thin] {width_um 8.5 height_um 10 area_um2 85 aspect 1.176471 gate_um2 2 gate_over_box 0.023529}
} -result {}

# Refused inputs

test missing-file {a GDS that does not exist fails} -body {
    report nowhere
} -result [list 1 "layout_report: cannot read [file join $work nowhere.gds]: no such file"]

test garbled-file {a file that is not GDS fails} -body {
    report garbled
} -result [list 1 "layout_report: [file join $work garbled.gds] is not a GDS file (no GDS header record)"]

test truncated-file {a cut-off GDS fails} -body {
    lassign [report truncated] code last
    list $code [string match "layout_report: *truncated.gds cannot be read as GDS: *" $last]
} -result {1 1}

test unknown-cell {a --cell that is not in the file fails} -body {
    report tall --cell dsm_ota
} -result [list 1 "layout_report: [file join $work tall.gds] has no cell dsm_ota"]

test two-tops {two top cells without --cell fail} -body {
    report two_tops
} -result [list 1 "layout_report: [file join $work two_tops.gds] has 2 top cells (other, report_case), choose one with --cell"]

test two-tops-chosen {two top cells with --cell give that cell's figures} -body {
    compare [figures two_tops --cell report_case] {width_um 4 height_um 10 gate_um2 2}
} -result {}

test empty-cell {a cell without shapes fails} -body {
    report empty
} -result {1 {layout_report: cell report_case is empty}}

test no-gate {a cell with thin-oxide gates only fails} -body {
    report no_gate
} -result {1 {layout_report: cell report_case has no thick-oxide gate (poly over diff inside hvi)}}

test no-arguments {a call without a GDS fails} -body {
    list [catch {exec $python $script 2>@1}] [lindex $::errorCode 0] [lindex $::errorCode 2]
} -result {1 CHILDSTATUS 1}

# Pictures

test png-tall {the picture of the tall cell is 800 pixels wide, 2000 high and names its generator} -body {
    set png [file join $work tall.png]
    lassign [report tall --png $png] code
    list $code {*}[png_facts $png]
} -result {0 1 800 2000 1}

test png-wide {the picture of the wide cell is 800 pixels wide and 320 high} -body {
    set png [file join $work wide.png]
    lassign [report wide --png $png] code
    list $code {*}[png_facts $png]
} -result {0 1 800 320 1}

test png-no-folder {a picture in a folder that does not exist fails} -body {
    report tall --png [file join $work nowhere tall.png]
} -result [list 1 "layout_report: cannot write [file join $work nowhere tall.png]: folder [file join $work nowhere] does not exist"]

test png-no-kit {a picture without PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    report tall --png [file join $work kitless.png]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 {layout_report: PDK_ROOT is not set, so the kit's layer properties cannot be found}}

# Built OTA against its netlist

test ota-gate-area {dsm_ota's gate area is within 1% of the sum of W * L * m over netlist/dsm_ota.spice} -body {
    set channel [open [file join $root netlist dsm_ota.spice] r]
    set sum 0.0
    set devices 0
    foreach line [split [read $channel] \n] {
        if {[regexp {^X\S+ .* W=(\S+) .* m=(\S+)} $line -> width multiplier] && [regexp { L=(\S+)} $line -> length]} {
            set sum [expr {$sum + $width * $length * $multiplier}]
            incr devices
        }
    }
    close $channel
    set gate [dict get [figures [file join $root build gds dsm_ota.gds] --cell dsm_ota] gate_um2]
    set error [expr {($gate - $sum) / $sum}]
    puts [format "  dsm_ota: %d devices, netlist W * L * m %.3f um2, drawn gate %.3f um2, %+.2f%%" \
        $devices $sum $gate [expr {100 * $error}]]
    list [expr {$devices > 0}] [expr {abs($error) <= 0.01}]
} -result {1 1}

cleanupTests
