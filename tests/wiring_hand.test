# Drawn wiring of one net against the kit's capacitance figures

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/dsz.tcl

set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]

# Read one default capacitance line of the tech file's nominal extract style
proc kit_figure {path keyword types plane} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern "^\\s*$keyword\\s+$types\\s+$plane\\s+(\[0-9.\]+)(?:\\s+(\[0-9.\]+))?\\s*$"
    if {![regexp -line $pattern $text -> value offset]} {
        error "$path: no line '$keyword $types $plane VALUE'"
    }
    return [list $value $offset]
}

# Plan of a built block, as sizer/write.tcl draws it
proc block_plan {name} {
    set block [::dsz::topo::load blocks/$name/topology.tcl]
    set sizes [::dsz::output::read_sizes build/$name/sizes.tcl]
    return [::dsz::layout::Plan $name [dict get $block ports] \
        [::dsz::output::layout_devices $block $sizes] [::dsz::output::layout_rows $block $sizes]]
}

# Capacitance of one net's tracks, columns and straps in aF
# A side that faces another net's track or column couples to it by the
# sidewall figure over its gap, and the rest of each side takes the fringe.
# The drain and source bars, gate pads and vias over the devices are left
# out, so the figure must read below the extraction.
proc hand_capacitance {plan net figures} {
    dict with figures {}
    set trackHalf [expr {$::dsz::layout::metal3Half / 1000.0}]
    set columnHalf [expr {$::dsz::layout::metal2Half / 1000.0}]
    set trackGap [expr {($::dsz::layout::trackPitch - 2 * $::dsz::layout::metal3Half) / 1000.0}]
    set columnGap [expr {($::dsz::layout::columnPitch - 2 * $::dsz::layout::metal2Half) / 1000.0}]
    set total 0.0

    # tracks on metal3
    set tracks [dict get $plan tracks]
    foreach track $tracks {
        if {[dict get $track net] ne $net} {
            continue
        }
        set left [expr {[dict get $track left] / 1000.0 - $trackHalf}]
        set right [expr {[dict get $track right] / 1000.0 + $trackHalf}]
        set length [expr {$right - $left}]
        set total [expr {$total + $length * 2 * $trackHalf * $area3 + 4 * $trackHalf * $fringe3}]
        foreach side {-1 1} {
            set facing 0.0
            foreach other $tracks {
                if {[dict get $other channel] != [dict get $track channel]
                    || [dict get $other y] != [dict get $track y] + $side * $::dsz::layout::trackPitch} {
                    continue
                }
                set overlap [expr {min($right, [dict get $other right] / 1000.0 + $trackHalf)
                    - max($left, [dict get $other left] / 1000.0 - $trackHalf)}]
                if {$overlap > 0 && [dict get $other net] ne $net} {
                    set facing [expr {$facing + $overlap}]
                    set total [expr {$total + $overlap * $side3 / ($trackGap + $offset3)}]
                }
            }
            set total [expr {$total + ($length - $facing) * $fringe3}]
        }
    }

    # side column on metal2
    set columns [dict get $plan columns]
    if {[dict exists $columns $net]} {
        set column [dict get $columns $net]
        set bottom [expr {[dict get $column bottom] / 1000.0 - $columnHalf}]
        set top [expr {[dict get $column top] / 1000.0 + $columnHalf}]
        set length [expr {$top - $bottom}]
        set total [expr {$total + $length * 2 * $columnHalf * $area2 + 4 * $columnHalf * $fringe2}]
        foreach side {-1 1} {
            set facing 0.0
            dict for {other place} $columns {
                if {$other eq $net || [dict get $place x] != [dict get $column x] + $side * $::dsz::layout::columnPitch} {
                    continue
                }
                set overlap [expr {min($top, [dict get $place top] / 1000.0 + $columnHalf)
                    - max($bottom, [dict get $place bottom] / 1000.0 - $columnHalf)}]
                if {$overlap > 0} {
                    set facing [expr {$facing + $overlap}]
                    set total [expr {$total + $overlap * $side2 / ($columnGap + $offset2)}]
                }
            }
            set total [expr {$total + ($length - $facing) * $fringe2}]
        }
    }

    # straps from terminals to tracks on metal2
    foreach strap [dict get $plan straps] {
        if {[dict get $strap net] ne $net} {
            continue
        }
        set length [expr {abs([dict get $strap trackY] - [dict get $strap startY]) / 1000.0}]
        set total [expr {$total + $length * 2 * $columnHalf * $area2 + 2 * ($length + 2 * $columnHalf) * $fringe2}]
    }
    return $total
}

# Kit figures of metal2 and metal3, aF/um2, aF/um and sidewall aF with its um offset
proc kit_figures {path} {
    set figures [dict create]
    foreach {layer types plane} {2 allm2 metal2 3 allm3 metal3} {
        dict set figures area$layer [lindex [kit_figure $path defaultareacap $types $plane] 0]
        dict set figures fringe$layer [lindex [kit_figure $path defaultperimeter $types $plane] 0]
        lassign [kit_figure $path defaultsidewall $types $plane] side offset
        if {$offset eq ""} {
            error "$path: defaultsidewall $types $plane gives no offset"
        }
        dict set figures side$layer $side
        dict set figures offset$layer $offset
    }
    return $figures
}

test wiring-hand-figures {the kit's metal2 and metal3 figures are read from the tech file} -body {
    set figures [kit_figures $tech]
    list [dict get $figures area3] [dict get $figures fringe3] [dict get $figures side3] [dict get $figures offset3] \
        [dict get $figures area2] [dict get $figures fringe2]
} -result {12.37 40.99 74.0 0.40 17.5 37.76}

test wiring-hand-missing {a tech file without the figures is refused} -body {
    set path [file join build tests wiring_hand nokit.tech]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "extract\n defaultareacap allm3 metal3 12.37\nend"
    close $channel
    list [catch {kit_figures $path} message] $message
} -match glob -result {1 {*: no line 'defaultareacap allm2 metal2 VALUE'}}

# The trim leg l3 of dsm_iref is mostly long metal3 tracks and one column,
# so its drawn wires carry most of its extracted capacitance.
test wiring-hand-l3 {l3's tracks, column and straps by hand read 60% to 100% of its extracted total} -body {
    set hand [hand_capacitance [block_plan dsm_iref] l3 [kit_figures $tech]]
    set wiring [::dsz::wiring::read blocks/dsm_iref/wiring.txt [::dsz::topo::load_statements blocks/dsm_iref/topology.tcl]]
    set extracted [expr {[dict get $wiring nets l3 total] * 1e18}]
    set ratio [expr {$hand / $extracted}]
    puts [format "    l3: %.1f fF by hand, %.1f fF in wiring.txt, ratio %.3f" [expr {$hand / 1000}] [expr {$extracted / 1000}] $ratio]
    expr {$ratio >= 0.6 && $ratio <= 1.0}
} -result 1

set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures > 0}]
