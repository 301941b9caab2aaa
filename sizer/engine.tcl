# Sizing and prediction engine

namespace eval ::dsz::engine {
    variable tables [dict create]
    variable tabledir build/tables
    variable state
    variable quantities {gm gmb gds ro id vgs vds vsb vdsat vth cgg cgd cdd width}
    variable headroom_limit 0.100
    variable headroom_margin 0.050
    variable margin_cap 0.25
    variable iterations 12
}

proc ::tcl::mathfunc::pi {} {
    return 3.141592653589793
}

proc ::tcl::mathfunc::par {args} {
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + 1.0 / $value}]
    }
    return [expr {1.0 / $sum}]
}

# Open the table of one device type at one corner, once
proc ::dsz::engine::table {corner type} {
    variable tables
    variable tabledir
    set key $corner/$type
    if {![dict exists $tables $key]} {
        set path [file join $tabledir $corner ${type}_g5v0d10v5.tbl]
        dict set tables $key [::dsz::table::open $path]
    }
    return [dict get $tables $key]
}

proc ::dsz::engine::table_path {corner type} {
    variable tabledir
    return [file join $tabledir $corner ${type}_g5v0d10v5.tbl]
}

# Turn a formula into an expr string over the current state
proc ::dsz::engine::translate {formula} {
    variable quantities
    set pattern "\\m([join $quantities |])\\(\\s*(\[A-Za-z_\]\\w*)\\s*\\)"
    set text [regsub -all $pattern $formula {[::dsz::engine::q \1 \2]}]
    set text [regsub -all {\mv\(\s*([A-Za-z_]\w*)\s*\)} $text {[::dsz::engine::v \1]}]
    set text [regsub -all {\mfig\(\s*([A-Za-z_]\w*)\s*\)} $text {[::dsz::engine::fig \1]}]
    return $text
}

proc ::dsz::engine::evaluate {formula what} {
    if {[catch {expr [translate $formula]} value]} {
        error "$what: $value"
    }
    if {![string is double -strict $value]} {
        error "$what: gives '$value', not a number"
    }
    return $value
}

# Device quantity at the current state
proc ::dsz::engine::q {quantity name} {
    variable state
    if {![dict exists $state ops $name]} {
        error "unknown device '$name'"
    }
    set op [dict get $state ops $name]
    switch -- $quantity {
        ro {
            return [expr {1.0 / [dict get $op gds]}]
        }
        default {
            return [dict get $op $quantity]
        }
    }
}

proc ::dsz::engine::v {net} {
    variable state
    if {![dict exists $state volts $net]} {
        error "no voltage for net '$net' yet"
    }
    return [dict get $state volts $net]
}

proc ::dsz::engine::fig {name} {
    variable state
    if {![dict exists $state figures $name]} {
        error "figure '$name' is not defined before its use"
    }
    return [dict get $state figures $name]
}

# Current of a device from its ratio to the reference
proc ::dsz::engine::current {block name} {
    set reference [dict get $block reference current]
    return [expr {[dict get $block devices $name current] * $reference}]
}

# Operating point of one device from its table at a given VDS and VSB
proc ::dsz::engine::device_op {corner device size vds vsb amps} {
    set handle [table $corner [dict get $device type]]
    set width [expr {[dict get $size nf] * [dict get $size wf]}]
    set idw [expr {$amps / $width}]
    set point [::dsz::table::vgs_for_idw $handle [dict get $size L] \
        [dict get $size wf] $vsb $vds $idw]
    set gm [expr {[dict get $point gm_id] * $amps}]
    return [dict create id $amps gm $gm \
        gmb [expr {[dict get $point gmb_id] * $amps}] \
        gds [expr {$gm / [dict get $point gm_gds]}] \
        vgs [dict get $point vgs] vth [dict get $point vth] \
        vdsat [dict get $point vdsat] vds $vds vsb $vsb \
        cgg [expr {[dict get $point cgg_w] * $width}] \
        cgd [expr {[dict get $point cgd_w] * $width}] \
        cdd [expr {[dict get $point cdd_w] * $width}] \
        width $width headroom [expr {$vds - [dict get $point vdsat]}]]
}

# Drain-source and source-bulk voltage magnitudes from node voltages
proc ::dsz::engine::terminal_volts {device volts} {
    foreach terminal {d s b} {
        set $terminal [dict get $volts [dict get $device $terminal]]
    }
    if {[dict get $device type] eq "nfet"} {
        return [list [expr {$d - $s}] [expr {$s - $b}]]
    }
    return [list [expr {$s - $d}] [expr {$b - $s}]]
}

# Size every device at the typical corner from the choices
proc ::dsz::engine::size {block design} {
    set sizes [dict create]

    # devices chosen by gm/ID, one unit device a target
    dict for {target choice} [dict get $block choices] {
        set pick [dict get $design $target]
        set members [dict get $choice members]
        if {[llength $members] > 1} {
            set unit [dict get $block groups $target unit]
        } else {
            set unit $target
        }
        set device [dict get $block devices $unit]
        set handle [table tt [dict get $device type]]
        set found [::dsz::table::vgs_for_gmid $handle [dict get $pick L] \
            [dict get $pick wf] [dict get $device vsb] [dict get $device vds] \
            [dict get $pick gmid]]
        set amps [current $block $unit]
        set exact [expr {$amps / [dict get $found id_w]}]
        set unitFingers [expr {max(1, round($exact / [dict get $pick wf]))}]
        foreach member $members {
            set ratio [expr {[current $block $member] / $amps}]
            set fingers [expr {round($ratio * $unitFingers)}]
            dict set sizes $member [dict create L [dict get $pick L] \
                wf [dict get $pick wf] nf $fingers via gmid target [dict get $pick gmid] \
                unit $unit unit_fingers $unitFingers ratio $ratio \
                exact [expr {$exact * $ratio}] lo [dict get $found lo] \
                hi [dict get $found hi] weight [dict get $found weight] \
                idw [dict get $found id_w] vds [dict get $device vds] \
                vsb [dict get $device vsb] table [table_path tt [dict get $device type]]]
        }
    }

    # diodes sized for a gate voltage that follows the devices they bias
    set biased {}
    dict for {name device} [dict get $block devices] {
        if {[dict exists $device vgs_target]} {
            lappend biased $name
        }
    }
    if {[llength $biased]} {
        set_state [sizing_ops $block $sizes]
        foreach name $biased {
            set device [dict get $block devices $name]
            set pick [dict get $design $name]
            set vgs [evaluate [dict get $device vgs_target] "[dict get $device where]: device $name vgs target"]
            set handle [table tt [dict get $device type]]
            set found [rows_at_vgs $handle [dict get $pick L] [dict get $pick wf] \
                [dict get $device vsb] [dict get $device vds] $vgs]
            set amps [current $block $name]
            set exact [expr {$amps / [dict get $found id_w]}]
            set fingers [expr {max(1, round($exact / [dict get $pick wf]))}]
            dict set sizes $name [dict create L [dict get $pick L] wf [dict get $pick wf] \
                nf $fingers via vgs target $vgs unit $name unit_fingers $fingers ratio 1.0 \
                exact $exact lo [dict get $found lo] hi [dict get $found hi] \
                weight [dict get $found weight] idw [dict get $found id_w] \
                vds [dict get $device vds] vsb [dict get $device vsb] \
                table [table_path tt [dict get $device type]]]
        }
    }
    return $sizes
}

# Bracketing rows and weight of a VGS on the grid, with ID/W at that VGS
proc ::dsz::engine::rows_at_vgs {handle L wf vsb vds vgs} {
    set axis [::dsz::table::info $handle vgs]
    set curve [::dsz::table::curve $handle $L $wf $vsb $vds id_w]
    set last [expr {[llength $axis] - 1}]
    if {$vgs < [lindex $axis 0] || $vgs > [lindex $axis end]} {
        error "VGS $vgs outside the table [::dsz::table::info $handle path]"
    }
    for {set index 0} {$index < $last} {incr index} {
        if {$vgs <= [lindex $axis [expr {$index + 1}]]} {
            break
        }
    }
    set low [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    set weight [expr {($vgs - $low) / ($high - $low)}]
    set idw [expr {(1.0 - $weight) * [lindex $curve $index] + $weight * [lindex $curve [expr {$index + 1}]]}]
    return [dict create vgs $vgs lo $low hi $high weight $weight id_w $idw]
}

# Typical operating points at the sizing VDS and VSB, for bias targets
proc ::dsz::engine::sizing_ops {block sizes} {
    set ops [dict create]
    dict for {name size} $sizes {
        set device [dict get $block devices $name]
        dict set ops $name [device_op tt $device $size [dict get $device vds] \
            [dict get $device vsb] [current $block $name]]
    }
    return [dict create ops $ops volts [dict get $block pins] figures {}]
}

proc ::dsz::engine::set_state {value} {
    variable state
    set state $value
}

# Predict one corner: settle node voltages, then figures and requirements
proc ::dsz::engine::predict {block sizes corner} {
    variable state
    variable iterations

    # start from the sizing voltages
    set bias [dict create]
    foreach name [dict get $block order] {
        set device [dict get $block devices $name]
        dict set bias $name [list [dict get $device vds] [dict get $device vsb]]
    }

    set settled 0
    for {set pass 0} {$pass < $iterations} {incr pass} {
        set ops [dict create]
        foreach name [dict get $block order] {
            lassign [dict get $bias $name] vds vsb
            dict set ops $name [device_op $corner [dict get $block devices $name] \
                [dict get $sizes $name] $vds $vsb [current $block $name]]
        }
        set state [dict create ops $ops volts [dict get $block pins] \
            figures [dict create reference [dict get $block reference current]]]
        dict for {net formula} [dict get $block nodes] {
            dict set state volts $net [evaluate $formula "node $net"]
        }

        # new bias from the node voltages, damped to avoid ringing
        set change 0.0
        foreach name [dict get $block order] {
            lassign [terminal_volts [dict get $block devices $name] [dict get $state volts]] vds vsb
            lassign [dict get $bias $name] oldVds oldVsb
            foreach {new old} [list $vds $oldVds $vsb $oldVsb] {
                set change [expr {max($change, abs($new - $old))}]
            }
            if {$vds < 0.01 || $vds > 3.0 || $vsb < 0.0 || $vsb > 2.8} {
                error "corner $corner: device $name at VDS [format %.3f $vds] VSB [format %.3f $vsb] lies outside the table"
            }
            dict set bias $name [list [expr {0.5 * ($vds + $oldVds)}] [expr {0.5 * ($vsb + $oldVsb)}]]
        }
        if {$change < 1e-4} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error "corner $corner: node voltages did not settle in $iterations passes"
    }

    dict for {name formula} [dict get $block figures] {
        dict set state figures $name [evaluate $formula "figure $name"]
    }
    set checks [dict create]
    dict for {name require} [dict get $block requires] {
        set left [evaluate [dict get $require left] "require $name"]
        set right [evaluate [dict get $require right] "require $name"]
        dict set checks $name [list $left $right]
    }
    dict set state requires $checks
    return $state
}

# Margins of one design over every corner, as fractions of the limit
proc ::dsz::engine::margins {block spec predictions} {
    variable headroom_limit
    variable headroom_margin
    set margins {}
    dict for {corner result} $predictions {
        dict for {row entry} $spec {
            if {![dict get $entry predicted]} {
                continue
            }
            set value [dict get $result figures [dict get $entry figure]]
            set margin [dict get $entry margin]
            if {[dict exists $entry min]} {
                set limit [dict get $entry min]
                set fraction [expr {($value - $limit - $margin) / abs($limit)}]
            } else {
                set limit [dict get $entry max]
                set fraction [expr {($limit - $margin - $value) / abs($limit)}]
            }
            lappend margins [list $fraction "$row at $corner"]
        }
        dict for {name pair} [dict get $result requires] {
            lassign $pair left right
            lappend margins [list [expr {($left - $right) / abs($right)}] "$name at $corner"]
        }
        dict for {name op} [dict get $result ops] {
            if {[dict get $block devices $name sat]} {
                set fraction [expr {([dict get $op headroom] - $headroom_limit - $headroom_margin) / $headroom_limit}]
                lappend margins [list $fraction "headroom $name at $corner"]
            }
        }
    }
    return $margins
}

# Score a design: worst margin, capped, then less gate area
proc ::dsz::engine::score {block spec corners design} {
    variable margin_cap
    if {[catch {size $block $design} sizes]} {
        return [list -1e9 0 $sizes]
    }
    set predictions [dict create]
    foreach corner $corners {
        if {[catch {predict $block $sizes $corner} result]} {
            return [list -1e8 0 $result]
        }
        dict set predictions $corner $result
    }
    set worst [lindex [lsort -real -index 0 [margins $block $spec $predictions]] 0]
    set area 0.0
    dict for {name size} $sizes {
        set area [expr {$area + [dict get $size nf] * [dict get $size wf] * [dict get $size L]}]
    }
    return [list [expr {min([lindex $worst 0], $margin_cap)}] $area [lindex $worst 1]]
}

proc ::dsz::engine::better {first second} {
    lassign $first scoreA areaA
    lassign $second scoreB areaB
    if {abs($scoreA - $scoreB) > 1e-9} {
        return [expr {$scoreA > $scoreB}]
    }
    return [expr {$areaA < $areaB}]
}

# Design variables: gm/ID, L and finger width of every choice, L and
# finger width of every bias diode
proc ::dsz::engine::variables {block} {
    set variables {}
    dict for {target choice} [dict get $block choices] {
        foreach key {gmid L wf} {
            lappend variables [list $target $key [dict get $choice $key]]
        }
    }
    dict for {name device} [dict get $block devices] {
        if {[dict exists $device vgs_target]} {
            lappend variables [list $name L [dict get $device bias_L]]
            lappend variables [list $name wf [dict get $device bias_wf]]
        }
    }
    return $variables
}

# Coordinate search from the first value of every list, fixed passes
proc ::dsz::engine::search {block spec corners {passes 3} {log ""}} {
    set design [dict create]
    foreach variable [variables $block] {
        lassign $variable target key values
        dict set design $target $key [lindex $values 0]
    }
    set best [score $block $spec $corners $design]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set moved 0
        foreach variable [variables $block] {
            lassign $variable target key values
            foreach value $values {
                if {$value == [dict get $design $target $key]} {
                    continue
                }
                set trial $design
                dict set trial $target $key $value
                set result [score $block $spec $corners $trial]
                if {[better $result $best]} {
                    set best $result
                    set design $trial
                    set moved 1
                }
            }
        }
        if {$log ne ""} {
            {*}$log "pass $pass: worst margin [format %.3f [lindex $best 0]] ([lindex $best 2]), area [format %.1f [lindex $best 1]] um2"
        }
        if {!$moved} {
            break
        }
    }
    return [list $design $best]
}
