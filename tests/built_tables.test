# Built tables: grid, columns and size

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizer/table.tcl

set corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
set devices {nfet_g5v0d10v5 pfet_g5v0d10v5}

puts "built tables under build/tables"

test built-present {every corner and device has its finger and stack table} -body {
    set missing {}
    foreach corner $corners {
        foreach device $devices {
            foreach kind {tbl stack.tbl} {
                if {![file isfile build/tables/$corner/$device.$kind]} {
                    lappend missing $corner/$device.$kind
                }
            }
        }
    }
    set missing
} -result {}

test built-grid {every finger table spans the planned grid} -body {
    set wrong {}
    foreach corner $corners {
        foreach device $devices {
            set handle [::dsz::table::open build/tables/$corner/$device.tbl]
            set grid [list [::dsz::table::info $handle vds] [::dsz::table::info $handle vsb] \
                [::dsz::table::info $handle l] [::dsz::table::info $handle wf] \
                [llength [::dsz::table::info $handle vgs]] [lindex [::dsz::table::info $handle vgs] end]]
            set planned {{0.01 0.05 0.1 0.2 0.4 0.8 1.2 1.65 2.4 3.0} {0 0.4 0.8 1.2 1.65 2.2 2.8}
                {0.5 0.75 1 1.5 2 4 8 20} {1 2 4 10} 133 3.3}
            foreach have $grid want $planned {
                if {[llength $have] != [llength $want]} {
                    lappend wrong "$corner/$device: $have"
                    continue
                }
                foreach a $have b $want {
                    if {abs($a - $b) > 1e-9} {
                        lappend wrong "$corner/$device: $have"
                        break
                    }
                }
            }
            ::dsz::table::close $handle
        }
    }
    set wrong
} -result {}

test built-columns {finger tables carry gmb/ID, gm/gds and the substrate conductance} -body {
    set handle [::dsz::table::open build/tables/ss_hot/pfet_g5v0d10v5.tbl]
    set columns [::dsz::table::info $handle columns]
    ::dsz::table::close $handle
    list [expr {"gmb_id" in $columns}] [expr {"gm_gds" in $columns}] [expr {"gsub_w" in $columns}]
} -result {1 1 1}

test built-size {all tables together take at most 200 MB} -body {
    set bytes 0
    foreach path [glob build/tables/*/*.tbl] {
        incr bytes [file size $path]
    }
    puts [format "tables: %.1f MB" [expr {$bytes / 1e6}]]
    expr {$bytes <= 200e6}
} -result 1

cleanupTests
