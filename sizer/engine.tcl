# Sizing and prediction engine

namespace eval ::dsz::engine {
    variable tables [dict create]
    variable tabledir build/tables
    variable state
    variable quantities {gm gmb gds gsub ro ron rdrive id vgs vds vsb vdsat vth cgg cgd cdd width sigma sigma_vt chain_sigma}
    variable coefficients [dict create]
    variable spread_passes 40
    variable sizing_corners {tt}
    variable switch_vds 0.05
    variable headroom_limit 0.100
    variable headroom_margin 0.050
    variable margin_cap 0.10
    variable bias_tolerance 0.050
    variable rounding_tolerance 0.25
    variable ratio_tolerance 0.02
    variable iterations 40
    variable walk_steps {1 2 4 8}
    variable finger_margin 1.0
    variable floor_sigmas 4.0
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

# Open the table of one device type at one corner, once. A stack of k
# series units reads the stack table, where k takes the place of L.
proc ::dsz::engine::table {corner type {stack 1}} {
    variable tables
    set key $corner/$type/$stack
    if {![dict exists $tables $key]} {
        dict set tables $key [::dsz::table::open [table_path $corner $type $stack]]
    }
    return [dict get $tables $key]
}

proc ::dsz::engine::table_path {corner type {stack 1}} {
    variable tabledir
    set kind [expr {$stack > 1 ? "stack.tbl" : "tbl"}]
    return [file join $tabledir $corner ${type}_g5v0d10v5.$kind]
}

# Threshold mismatch coefficient of one device type at one corner, in V um
proc ::dsz::engine::avt {corner type} {
    variable coefficients
    variable tabledir
    set key $corner/$type
    if {![dict exists $coefficients $key]} {
        set path [file join $tabledir $corner ${type}_g5v0d10v5.mismatch]
        dict set coefficients $key [dict get [::dsz::mismatch::read $path] avt]
    }
    return [dict get $coefficients $key]
}

# Refuse a chosen stack count that the stack table does not hold, before
# the search would drop every design that uses it as a failed trial
proc ::dsz::engine::check_stacks {block} {
    dict for {target choice} [dict get $block choices] {
        if {![dict exists $choice stack]} {
            continue
        }
        set type [dict get $block devices [lindex [dict get $choice members] 0] type]
        foreach count [dict get $choice stack] {
            if {$count == 1} {
                continue
            }
            set handle [table tt $type $count]
            if {[lsearch -exact -real [::dsz::table::info $handle l] $count] < 0} {
                error "[dict get $choice where]: choose $target: stack $count is not on the grid of [table_path tt $type $count] ([::dsz::table::info $handle l])"
            }
        }
    }
}

# Table handle and length key of a sized device
proc ::dsz::engine::size_table {corner device size} {
    set stack [expr {[dict exists $size stack] ? [dict get $size stack] : 1}]
    set handle [table $corner [dict get $device type] $stack]
    set length [expr {$stack > 1 ? $stack : [dict get $size L]}]
    return [list $handle $length]
}

# Turn a formula into an expr string over the current state
proc ::dsz::engine::translate {formula} {
    variable quantities
    set pattern "\\m([join $quantities |])\\(\\s*(\[A-Za-z_\]\\w*)\\s*\\)"
    set text [regsub -all $pattern $formula {[::dsz::engine::q \1 \2]}]
    set text [regsub -all {\mv\(\s*([A-Za-z_]\w*)\s*\)} $text {[::dsz::engine::v \1]}]
    set text [regsub -all {\mfig\(\s*([A-Za-z_]\w*)\s*\)} $text {[::dsz::engine::fig \1]}]
    set text [regsub -all {\mcond\(\s*([A-Za-z_]\w*)\s*\)} $text {[::dsz::engine::cond \1]}]
    set text [regsub -all {\mwire\(\s*([A-Za-z_]\w*)\s*\)} $text {[::dsz::engine::wire \1]}]
    return $text
}

# Translated formulas are kept, so that expr compiles each one once
proc ::dsz::engine::evaluate {formula what} {
    variable translated
    if {![info exists translated($formula)]} {
        set translated($formula) [translate $formula]
    }
    if {[catch {expr $translated($formula)} value]} {
        error "$what: $value"
    }
    if {![string is double -strict $value]} {
        error "$what: gives '$value', not a number"
    }
    return $value
}

# File and line of a formula, for messages
proc ::dsz::engine::place {block key} {
    if {[dict exists $block places $key]} {
        return "[dict get $block places $key]:"
    }
    return ""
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
        chain_sigma {
            if {![dict exists $op chain_sigma]} {
                error "chain_sigma($name) is known only after the figures, in a require"
            }
            return [dict get $op chain_sigma]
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

proc ::dsz::engine::cond {name} {
    variable state
    if {![dict exists $state conditions $name]} {
        error "no spec entry gives condition '$name'"
    }
    return [dict get $state conditions $name]
}

# Wiring capacitance of a net in farads
proc ::dsz::engine::wire {net} {
    variable state
    if {![dict exists $state wiring $net]} {
        error "no wiring capacitance for net '$net'"
    }
    return [dict get $state wiring $net]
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
    lassign [size_table $corner $device $size] handle length
    set width [expr {[dict get $size nf] * [dict get $size wf]}]
    set idw [expr {$amps / $width}]
    set point [::dsz::table::vgs_for_idw $handle $length [dict get $size wf] $vsb $vds $idw]
    return [op_from_point $point $amps $width $vds $vsb]
}

proc ::dsz::engine::op_from_point {point amps width vds vsb} {
    set gm [expr {[dict get $point gm_id] * $amps}]

    # Stack tables carry no substrate column. Stacks bias quiet nodes only,
    # where the substrate current of a long unit is negligible.
    set gsub 0.0
    if {[dict exists $point gsub_w]} {
        set gsub [expr {max(0.0, [dict get $point gsub_w]) * $width}]
    }
    return [dict create id $amps gm $gm gsub $gsub \
        gmb [expr {[dict get $point gmb_id] * $amps}] \
        gds [expr {$gm / [dict get $point gm_gds]}] \
        vgs [dict get $point vgs] vth [dict get $point vth] \
        vdsat [dict get $point vdsat] vds $vds vsb $vsb \
        cgg [expr {[dict get $point cgg_w] * $width}] \
        cgd [expr {[dict get $point cgd_w] * $width}] \
        cdd [expr {[dict get $point cdd_w] * $width}] \
        width $width headroom [expr {$vds - [dict get $point vdsat]}]]
}

# Operating point at a given gate voltage, for mirror outputs
proc ::dsz::engine::device_op_at {corner device size vds vsb vgs} {
    lassign [size_table $corner $device $size] handle length
    set width [expr {[dict get $size nf] * [dict get $size wf]}]
    set point [::dsz::table::at $handle $length [dict get $size wf] $vsb $vds $vgs]
    dict set point vgs $vgs
    return [op_from_point $point [expr {[dict get $point id_w] * $width}] $width $vds $vsb]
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
        set stack [expr {[dict exists $pick stack] ? [dict get $pick stack] : 1}]
        if {[catch {
            set handle [table tt [dict get $device type] $stack]
            set length [expr {$stack > 1 ? $stack : [dict get $pick L]}]
            set unitLength [expr {$stack > 1 ? [::dsz::table::info $handle unit_l] : [dict get $pick L]}]
            ::dsz::table::vgs_for_gmid $handle $length [dict get $pick wf] \
                [dict get $device vsb] [dict get $device vds] [dict get $pick gmid]
        } found]} {
            error "[dict get $choice where]: choose $target: $found"
        }
        set amps [current $block $unit]
        set exact [expr {$amps / [dict get $found id_w]}]
        set unitFingers [expr {max(1, round($exact / [dict get $pick wf]))}]
        set even [expr {[llength $members] > 1 && [dict exists $block groups $target even]}]
        if {$even} {
            set unitFingers [expr {max(2, 2 * round($exact / [dict get $pick wf] / 2.0))}]
        }
        foreach member $members {
            set ratio [expr {[current $block $member] / $amps}]
            set fingers [expr {round($ratio * $unitFingers)}]
            dict set sizes $member [dict create L $unitLength stack $stack even $even \
                wf [dict get $pick wf] nf $fingers via gmid target [dict get $pick gmid] \
                unit $unit unit_fingers $unitFingers ratio $ratio \
                exact [expr {$exact * $ratio}] lo [dict get $found lo] \
                hi [dict get $found hi] weight [dict get $found weight] \
                idw [dict get $found id_w] vds [dict get $device vds] \
                vsb [dict get $device vsb] table [table_path tt [dict get $device type] $stack]]
        }
    }

    # switches sized for their on-resistance at the worst corner
    dict for {name device} [dict get $block devices] {
        if {[dict exists $device switch_ron]} {
            if {[catch {size_switch $block $name $device [dict get $design $name]} size]} {
                error "[dict get $device where]: switch $name: $size"
            }
            dict set sizes $name $size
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
            set vgs [evaluate [dict get $device vgs_target] "[dict get $device where]: device $name vgs target"]
            dict set sizes $name [choose_bias $block $name $device $vgs]
        }
    }
    return $sizes
}

# A bias diode's only duty is its gate voltage, so every option of its
# choices is sized and the least gate area within the tolerance wins, or
# the nearest gate voltage where no option is within it. Sizing it here
# rather than in the search lets a move of the devices it follows be judged
# with the diode already fitted to it.
proc ::dsz::engine::choose_bias {block name device vgs} {
    variable bias_tolerance
    variable fitted
    set key [dict get $block name],$name,$vgs,[current $block $name]
    if {[info exists fitted($key)]} {
        return $fitted($key)
    }
    set best ""
    set reasons {}
    foreach stack [dict get $device bias_stack] {
        set lengths [expr {$stack > 1 ? [list [lindex [dict get $device bias_L] 0]] : [dict get $device bias_L]}]
        foreach length $lengths {
            foreach wf [dict get $device bias_wf] {
                if {[catch {size_bias $block $name $device $vgs $stack $length $wf} size]} {
                    lappend reasons $size
                    continue
                }
                set error [expr {abs([dict get $size vgs_error])}]
                set area [expr {[dict get $size nf] * $wf * [dict get $size L] * $stack}]
                set rank [list [expr {$error <= $bias_tolerance ? 0.0 : $error}] $area]
                if {$best eq "" || [lindex $rank 0] < [lindex $best 0 0]
                    || ([lindex $rank 0] == [lindex $best 0 0] && $area < [lindex $best 0 1])} {
                    set best [list $rank $size]
                }
            }
        }
    }
    if {$best eq ""} {
        error "[dict get $device where]: bias $name: no option reaches [format %.3f $vgs] V ([lindex $reasons 0])"
    }
    set fitted($key) [lindex $best 1]
    return $fitted($key)
}

# One option of a bias diode: whole fingers nearest the exact width at the
# gate voltage, and the gate voltage that those fingers give
proc ::dsz::engine::size_bias {block name device vgs stack length wf} {
    set handle [table tt [dict get $device type] $stack]
    if {$stack > 1} {
        set key $stack
        set unitLength [::dsz::table::info $handle unit_l]
    } else {
        set key $length
        set unitLength $length
    }
    set found [rows_at_vgs $handle $key $wf [dict get $device vsb] [dict get $device vds] $vgs]
    set amps [current $block $name]
    set exact [expr {$amps / [dict get $found id_w]}]
    set fingers [expr {max(1, round($exact / $wf))}]
    set realized [::dsz::table::vgs_for_idw $handle $key $wf \
        [dict get $device vsb] [dict get $device vds] [expr {$amps / ($fingers * $wf)}]]
    return [dict create L $unitLength stack $stack wf $wf \
        vgs_error [expr {[dict get $realized vgs] - $vgs}] \
        nf $fingers via vgs target $vgs unit $name unit_fingers $fingers ratio 1.0 \
        exact $exact lo [dict get $found lo] hi [dict get $found hi] \
        weight [dict get $found weight] idw [dict get $found id_w] \
        vds [dict get $device vds] vsb [dict get $device vsb] \
        table [table_path tt [dict get $device type] $stack]]
}

# Fingers of a switch: the width that gives its on-resistance at the
# VDS = 0.05 V rows, with the gate at the supply and the channel at its node
# level, taken at the corner that needs the widest device
proc ::dsz::engine::size_switch {block name device pick} {
    variable sizing_corners
    variable switch_vds
    set supply [dict get $block pins [dict get $block supply]]
    set vsb [dict get $device vsb]
    set vgs [expr {$supply - $vsb}]
    set ohms [dict get $device switch_ron]
    set widest ""
    foreach corner $sizing_corners {
        set handle [table $corner [dict get $device type]]
        set found [rows_at_vgs $handle [dict get $pick L] [dict get $pick wf] $vsb $switch_vds $vgs]
        set exact [expr {$switch_vds / ($ohms * [dict get $found id_w])}]
        if {$widest eq "" || $exact > [dict get $widest exact]} {
            set widest [dict merge $found [dict create exact $exact corner $corner]]
        }
    }
    set fingers [expr {max(1, int(ceil([dict get $widest exact] / [dict get $pick wf] - 1e-9)))}]
    return [dict create L [dict get $pick L] stack 1 wf [dict get $pick wf] nf $fingers \
        via ron target $ohms unit $name unit_fingers $fingers ratio 1.0 \
        exact [dict get $widest exact] lo [dict get $widest lo] hi [dict get $widest hi] \
        weight [dict get $widest weight] idw [dict get $widest id_w] \
        vds $switch_vds vsb $vsb sizing_corner [dict get $widest corner] \
        table [table_path [dict get $widest corner] [dict get $device type]]]
}

# On-resistance and capacitances of a switch at its node voltages; a gate
# below 0.3 V of drive counts as off
proc ::dsz::engine::switch_op {block corner device size volts} {
    variable switch_vds
    foreach terminal {g s b} {
        set $terminal [dict get $volts [dict get $device $terminal]]
    }
    if {[dict get $device type] eq "nfet"} {
        set vgs [expr {$g - $s}]
        set vsb [expr {$s - $b}]
    } else {
        set vgs [expr {$s - $g}]
        set vsb [expr {$b - $s}]
    }
    set vsb [expr {min(max($vsb, 0.0), 2.8)}]
    set width [expr {[dict get $size nf] * [dict get $size wf]}]
    set on [expr {$vgs > 0.3}]
    set point [::dsz::table::at [table $corner [dict get $device type]] [dict get $size L] \
        [dict get $size wf] $vsb $switch_vds [expr {min(max($vgs, 0.0), 3.3)}]]
    set ohms [expr {$on ? $switch_vds / ([dict get $point id_w] * $width) : 1e12}]

    # on-resistance with the gate driven to the supply, as the switch is sized
    set level [dict get $device vsb]
    set drive [::dsz::table::at [table $corner [dict get $device type]] [dict get $size L] \
        [dict get $size wf] $level $switch_vds [expr {[dict get $block pins [dict get $block supply]] - $level}]]
    set driven [expr {$switch_vds / ([dict get $drive id_w] * $width)}]

    # A closed switch counts as driven when its gate sits at a rail.
    set railed [expr {$on && $vgs >= [dict get $block pins [dict get $block supply]] - $vsb - 0.05}]
    return [dict create id 0.0 gm 0.0 gmb 0.0 gds [expr {1.0 / $ohms}] gsub 0.0 rdrive $driven railed $railed \
        vgs $vgs vth [dict get $point vth] vdsat 0.0 vds 0.0 vsb $vsb \
        cgg [expr {[dict get $point cgg_w] * $width}] \
        cgd [expr {[dict get $point cgd_w] * $width}] \
        cdd [expr {[dict get $point cdd_w] * $width}] \
        width $width headroom 0.0 ron $ohms on $on]
}

# Devices that carry a bias current, switches left out
proc ::dsz::engine::active {block} {
    set names {}
    foreach name [dict get $block order] {
        if {[dict get $block devices $name role] ne "switch"} {
            lappend names $name
        }
    }
    return $names
}

proc ::dsz::engine::switches {block state} {
    set names {}
    foreach name [dict get $block order] {
        if {[dict get $block devices $name role] eq "switch"} {
            lappend names $name
        }
    }
    return $names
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
        if {[dict get $device role] eq "switch"} {
            continue
        }
        dict set ops $name [device_op tt $device $size [dict get $device vds] \
            [dict get $device vsb] [current $block $name]]
    }
    return [dict create ops $ops volts [dict get $block pins] figures {} \
        conditions [dict get $block conditions] wiring [wiring $block]]
}

# Net capacitances that wire(NET) reads, none for a block read without them
proc ::dsz::engine::wiring {block} {
    if {![dict exists $block wiring totals]} {
        return {}
    }
    return [dict get $block wiring totals]
}

proc ::dsz::engine::set_state {value} {
    variable state
    set state $value
}

# Node voltages in declared order
proc ::dsz::engine::nodes {block} {
    variable state
    dict for {net formula} [dict get $block nodes] {
        dict set state volts $net [evaluate $formula "[place $block node:$net] node $net"]
    }
}

# Operating point of a device from its flow: a mirror output takes the gate
# voltage of its diode, other flows give the current, and a device with no
# flow carries its ideal ratio of the reference
proc ::dsz::engine::flow_op {block corner name device size vds vsb} {
    if {![dict exists $block flows $name]} {
        return [device_op $corner $device $size $vds $vsb [current $block $name]]
    }
    set formula [dict get $block flows $name]
    if {[regexp {^\s*mirror\(\s*([A-Za-z_]\w*)\s*\)\s*$} $formula -> diode]} {
        return [device_op_at $corner $device $size $vds $vsb [q vgs $diode]]
    }
    set amps [evaluate $formula "[place $block flow:$name] flow $name"]
    if {$amps <= 0} {
        error "corner $corner: flow of $name gives [format %.3g $amps] A"
    }
    return [device_op $corner $device $size $vds $vsb $amps]
}

# Predict one corner: settle currents and node voltages, then figures and
# requirements
proc ::dsz::engine::predict {block sizes corner {start ""}} {
    variable state
    variable iterations

    # start from the ideal currents at the sizing voltages, or from the
    # settled voltages and currents of an earlier design
    set bias [dict create]
    set ops [dict create]
    foreach name [active $block] {
        set device [dict get $block devices $name]
        set pair [list [dict get $device vds] [dict get $device vsb]]
        set amps [current $block $name]
        if {$start ne ""} {
            set pair [dict get $start bias $name]
            set amps [dict get $start currents $name]
        }
        dict set bias $name $pair
        dict set ops $name [device_op $corner $device [dict get $sizes $name] {*}$pair $amps]
    }
    foreach name [switches $block {}] {
        set device [dict get $block devices $name]
        set level [dict get $device vsb]
        dict set ops $name [dict create id 0.0 gm 0.0 gmb 0.0 gds 1e-4 gsub 0.0 vgs 0.0 \
            vth 0.0 vdsat 0.0 vds 0.0 vsb $level cgg 0.0 cgd 0.0 cdd 0.0 width 0.0 \
            headroom 0.0 ron 1e4 on 1]
    }
    set state [dict create ops $ops volts [dict get $block pins] \
        figures [dict create reference [dict get $block reference current]] \
        conditions [dict get $block conditions] wiring [wiring $block]]
    nodes $block

    set settled 0
    for {set pass 0} {$pass < $iterations} {incr pass} {
        # new bias from the node voltages, damped to avoid ringing
        set wanted [dict create]
        foreach name [active $block] {
            dict set wanted $name [terminal_volts [dict get $block devices $name] [dict get $state volts]]
        }
        set wanted [clamp $block $corner $wanted]
        set change 0.0
        foreach name [active $block] {
            lassign [dict get $wanted $name] vds vsb
            lassign [dict get $bias $name] oldVds oldVsb
            foreach {new old} [list $vds $oldVds $vsb $oldVsb] {
                set change [expr {max($change, abs($new - $old))}]
            }
            dict set bias $name [list [expr {0.3 * $oldVds + 0.7 * $vds}] [expr {0.3 * $oldVsb + 0.7 * $vsb}]]
        }

        # currents in declared order, each from its flow
        foreach name [active $block] {
            set device [dict get $block devices $name]
            lassign [dict get $bias $name] vds vsb
            set old [dict get $state ops $name id]
            set op [flow_op $block $corner $name $device [dict get $sizes $name] $vds $vsb]
            dict set state ops $name $op
            set change [expr {max($change, abs([dict get $op id] - $old) / $old)}]
        }

        # switches at the node voltages
        set held [dict merge [dict get $state volts] [dict get $block holds]]
        foreach name [switches $block {}] {
            set old [dict get $state ops $name ron]
            set op [switch_op $block $corner [dict get $block devices $name] \
                [dict get $sizes $name] $held]
            dict set state ops $name $op
            set change [expr {max($change, abs([dict get $op ron] - $old) / $old)}]
        }
        nodes $block
        if {$change < 1e-4} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error "corner $corner: currents and node voltages did not settle in $iterations passes"
    }
    set currents [dict create]
    foreach name [active $block] {
        dict set currents $name [dict get $state ops $name id]
    }
    dict set state settled [dict create bias $bias currents $currents passes $pass]

    variable outside
    dict for {name pair} $outside {
        set op [dict get $state ops $name]
        dict set op vds [lindex $pair 0]
        dict set op vsb [lindex $pair 1]
        dict set op headroom [expr {[lindex $pair 0] - [dict get $op vdsat]}]
        dict set op outside 1
        dict set state ops $name $op
    }
    spread $block $sizes $corner
    dict for {name formula} [dict get $block figures] {
        dict set state figures $name [evaluate $formula "[place $block figure:$name] figure $name"]
    }
    chain $block $corner
    set checks [dict create]
    dict for {name require} [dict get $block requires] {
        set left [evaluate [dict get $require left] "[place $block require:$name] require $name"]
        set right [evaluate [dict get $require right] "[place $block require:$name] require $name"]
        dict set checks $name [list $left $right]
    }
    dict set state requires [dict merge $checks [floors $block]]
    return $state
}

# Current sigma of every biased device from independent threshold shifts.
# Each current is a linear sum of unit draws, one a device: a device fed by
# the reference carries it exactly, a mirror output follows its diode's gate
# voltage less its own threshold, and any other flow sums the deviations of
# the currents that its formula reads, weighted by the formula's slopes.
proc ::dsz::engine::spread {block sizes corner} {
    variable state
    set names [active $block]

    # threshold sigma of each gate area
    set thresholds [dict create]
    foreach name $names {
        set device [dict get $block devices $name]
        set size [dict get $sizes $name]
        set units [expr {[dict exists $size stack] ? [dict get $size stack] : 1}]
        set area [expr {[dict get $size nf] * [dict get $size wf] * [dict get $size L] * $units}]
        dict set thresholds $name [::dsz::mismatch::sigma_vt [avt $corner [dict get $device type]] 1.0 $area]
    }

    # slopes of every formula flow, once
    set slopes [dict create]
    foreach name $names {
        if {![dict exists $block flows $name]} {
            continue
        }
        set formula [dict get $block flows $name]
        if {[regexp {^\s*mirror\(\s*([A-Za-z_]\w*)\s*\)\s*$} $formula]} {
            continue
        }
        dict set slopes $name [flow_slopes $block $name $formula]
    }
    dict set state slopes $slopes

    # own draws of each mirror output, its diode's threshold and its own
    set own [dict create]
    foreach name $names {
        if {[dict exists $slopes $name] || ![dict exists $block flows $name]} {
            continue
        }
        regexp {mirror\(\s*([A-Za-z_]\w*)\s*\)} [dict get $block flows $name] -> diode
        set gmOut [q gm $name]
        set draws [add_scaled {} [dict create $diode [dict get $thresholds $diode]] $gmOut]
        dict set own $name [add_scaled $draws [dict create $name [dict get $thresholds $name]] [expr {-$gmOut}]]
    }
    set deviations [propagate $block $corner $slopes $own]
    dict set state deviations $deviations

    # root sum of squares into each operating point
    foreach name $names {
        dict set state ops $name sigma [root_sum [dict get $deviations $name]]
        dict set state ops $name sigma_vt [dict get $thresholds $name]
    }
    foreach name [switches $block {}] {
        dict set state ops $name sigma 0.0
        dict set state ops $name sigma_vt 0.0
    }
}

# Deviations of every biased current from the draws that devices add of
# their own. A formula flow takes the deviations that it reads by its
# slopes, and a mirror output its diode's deviation by the ratio of their gm.
proc ::dsz::engine::propagate {block corner slopes own} {
    variable spread_passes
    set names [active $block]
    set deviations [dict create]
    foreach name $names {
        dict set deviations $name [dict create]
    }
    set settled 0
    for {set pass 0} {$pass < $spread_passes} {incr pass} {
        set change 0.0
        foreach name $names {
            set old [dict get $deviations $name]
            set new [dict create]
            if {[dict exists $slopes $name]} {
                dict for {source slope} [dict get $slopes $name] {
                    set new [add_scaled $new [dict get $deviations $source] $slope]
                }
            } elseif {[dict exists $block flows $name]} {
                regexp {mirror\(\s*([A-Za-z_]\w*)\s*\)} [dict get $block flows $name] -> diode
                set new [add_scaled $new [dict get $deviations $diode] [expr {[q gm $name] / [q gm $diode]}]]
            }
            if {[dict exists $own $name]} {
                set new [add_scaled $new [dict get $own $name] 1.0]
            }
            dict set deviations $name $new
            set scale [expr {max(abs([q id $name]), 1e-15)}]
            foreach source [lsort -unique [concat [dict keys $old] [dict keys $new]]] {
                set before [expr {[dict exists $old $source] ? [dict get $old $source] : 0.0}]
                set after [expr {[dict exists $new $source] ? [dict get $new $source] : 0.0}]
                set change [expr {max($change, abs($after - $before) / $scale)}]
            }
        }
        if {$change < 1e-9} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error "corner $corner: current deviations did not settle in $spread_passes passes"
    }
    return $deviations
}

# Root sum of squares of a deviation's sources
proc ::dsz::engine::root_sum {deviation} {
    set sum 0.0
    dict for {source amps} $deviation {
        set sum [expr {$sum + $amps * $amps}]
    }
    return [expr {sqrt($sum)}]
}

# Chain sigma of every biased current: its own sigma with the input that
# the stages ahead put on each listed pair, one source a statement, fully
# correlated between the pair's two sides
proc ::dsz::engine::chain {block corner} {
    variable state
    set own [dict create]
    set index 0
    foreach ahead [dict get $block aheads] {
        incr index
        set positive [dict get $ahead positive]
        set negative [dict get $ahead negative]
        set volts [evaluate [dict get $ahead formula] "[place $block ahead:$index] ahead $positive $negative"]
        foreach name [list $positive $negative] sign {1.0 -1.0} {
            dict set own $name [dict create ahead:$index [expr {$sign * [q gm $name] * $volts / 2.0}]]
        }
    }
    set deviations [dict create]
    if {[dict size $own]} {
        set deviations [propagate $block $corner [dict get $state slopes] $own]
    }
    foreach name [active $block] {
        set sigma [q sigma $name]
        if {[dict exists $deviations $name]} {
            set sigma [expr {hypot($sigma, [root_sum [dict get $deviations $name]])}]
        }
        dict set state ops $name chain_sigma $sigma
    }
    foreach name [switches $block {}] {
        dict set state ops $name chain_sigma 0.0
    }
}

# Difference flows: formula flows with a negative slope against a current
# that they read. Mirror outputs are never among them.
proc ::dsz::engine::difference_flows {block} {
    variable state
    set names {}
    foreach name [active $block] {
        if {![dict exists $state slopes $name]} {
            continue
        }
        dict for {source slope} [dict get $state slopes $name] {
            # A slope taken by a finite step is off zero by rounding, so a
            # formula that only adds must not count as a difference.
            if {$slope < -1e-6} {
                lappend names $name
                break
            }
        }
    }
    return $names
}

# Floor of every difference flow: its current less four chain sigma must
# keep the block's share of it
proc ::dsz::engine::floors {block} {
    variable floor_sigmas
    set share [dict get $block floor]
    set checks [dict create]
    foreach name [difference_flows $block] {
        set amps [q id $name]
        dict set checks floor_$name [list [expr {$amps - $floor_sigmas * [q chain_sigma $name]}] \
            [expr {$share * $amps}]]
    }
    return $checks
}

# Slope of a flow formula against every current that it reads, by a small
# step of each current in turn
proc ::dsz::engine::flow_slopes {block name formula} {
    variable state
    set what "[place $block flow:$name] flow $name"
    set base [evaluate $formula $what]
    set slopes [dict create]
    foreach source [lsort -unique [regexp -all -inline -- {\mid\(\s*[A-Za-z_]\w*\s*\)} $formula]] {
        regexp {\(\s*([A-Za-z_]\w*)\s*\)} $source -> source
        if {![dict exists $state ops $source]} {
            error "$what: unknown device '$source'"
        }
        set saved [dict get $state ops $source]
        set step [expr {max(abs([dict get $saved id]) * 1e-4, 1e-15)}]
        dict set state ops $source id [expr {[dict get $saved id] + $step}]
        set stepped [evaluate $formula $what]
        dict set state ops $source $saved
        dict set slopes $source [expr {($stepped - $base) / $step}]
    }
    return $slopes
}

# A deviation dict plus another one times a factor
proc ::dsz::engine::add_scaled {sum other factor} {
    dict for {source amps} $other {
        set before [expr {[dict exists $sum $source] ? [dict get $sum $source] : 0.0}]
        dict set sum $source [expr {$before + $factor * $amps}]
    }
    return $sum
}

# Hold every device's VDS and VSB inside the table. A device pushed out is
# looked up at the edge, and its headroom keeps the true VDS, so that the
# search sees how far out it is and the final prediction reports it.
proc ::dsz::engine::clamp {block corner bias} {
    variable state
    variable outside
    set outside [dict create]
    dict for {name pair} $bias {
        lassign $pair vds vsb
        set device [dict get $block devices $name]
        set handle [table $corner [dict get $device type]]
        set vdsAxis [::dsz::table::info $handle vds]
        set vsbAxis [::dsz::table::info $handle vsb]
        set heldVds [expr {min(max($vds, [lindex $vdsAxis 0]), [lindex $vdsAxis end])}]
        set heldVsb [expr {min(max($vsb, [lindex $vsbAxis 0]), [lindex $vsbAxis end])}]
        if {$heldVds != $vds || $heldVsb != $vsb} {
            dict set outside $name [list $vds $vsb]
        }
        dict set bias $name [list $heldVds $heldVsb]
    }
    return $bias
}

# Margins that the sizes alone decide, as fractions of their tolerance
proc ::dsz::engine::size_margins {sizes} {
    variable bias_tolerance
    variable rounding_tolerance
    variable ratio_tolerance
    set margins {}

    # whole fingers move a bias diode's gate voltage off its target
    dict for {name size} $sizes {
        if {[dict exists $size vgs_error]} {
            set fraction [expr {($bias_tolerance - abs([dict get $size vgs_error])) / $bias_tolerance}]
            lappend margins [list $fraction "bias $name gate voltage"]
        }
    }

    # A unit far narrower than one finger is drawn as one finger, which puts
    # its whole group deep into weak inversion, far above the chosen gm/ID,
    # and multiplies its mismatch. Whole fingers must stay near the exact width.
    dict for {name size} $sizes {
        if {[dict get $size via] eq "gmid" && [dict get $size unit] eq $name} {
            set drawn [expr {[dict get $size nf] * [dict get $size wf]}]
            set error [expr {abs($drawn / [dict get $size exact] - 1.0)}]
            lappend margins [list [expr {($rounding_tolerance - $error) / $rounding_tolerance}] "finger rounding $name"]
        }
    }

    # A member's current ratio that is no whole number of unit fingers is
    # drawn rounded, and a cascode fed by the difference of two rounded
    # mirrors can lose half of its current that way.
    dict for {name size} $sizes {
        if {[dict get $size via] eq "gmid" && [dict get $size unit] ne $name} {
            set exact [expr {[dict get $size ratio] * [dict get $size unit_fingers]}]
            set error [expr {abs([dict get $size nf] / $exact - 1.0)}]
            lappend margins [list [expr {($ratio_tolerance - $error) / $ratio_tolerance}] "mirror ratio $name"]
        }
    }
    return $margins
}

# Margins of one corner's prediction, as fractions of the limit
proc ::dsz::engine::corner_margins {block spec corner result} {
    variable headroom_limit
    variable headroom_margin
    set margins {}
    dict for {row entry} $spec {
        if {![dict get $entry predicted] || ([dict exists $entry stretch] && [dict get $entry stretch])} {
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
        set device [dict get $block devices $name]
        if {[dict exists $device switch_ron] && [dict get $op on]} {
            set target [dict get $device switch_ron]
            lappend margins [list [expr {($target - [dict get $op ron]) / $target}] "on-resistance $name at $corner"]
        }
        if {[dict get $block devices $name sat]} {
            set fraction [expr {([dict get $op headroom] - $headroom_limit - $headroom_margin) / $headroom_limit}]
            lappend margins [list $fraction "headroom $name at $corner"]
        }
    }
    return $margins
}

# Margins of one design over every corner
proc ::dsz::engine::margins {block spec predictions sizes} {
    set margins [size_margins $sizes]
    dict for {corner result} $predictions {
        lappend margins {*}[corner_margins $block $spec $corner $result]
    }
    return $margins
}

# Supply current of a design as drawn: each device on the supply net at its
# group's finger ratio, and the reference current, which enters from the
# supply as well
proc ::dsz::engine::supply_current {block sizes} {
    set supply [dict get $block supply]
    set amps [dict get $block reference current]
    foreach name [active $block] {
        set device [dict get $block devices $name]
        if {[dict get $device s] ne $supply && [dict get $device d] ne $supply} {
            continue
        }
        set size [dict get $sizes $name]
        set unit [dict get $size unit]
        if {$unit eq $name || ![dict exists $sizes $unit]} {
            set amps [expr {$amps + [current $block $name]}]
        } else {
            set share [expr {double([dict get $size nf]) / [dict get $sizes $unit nf]}]
            set amps [expr {$amps + $share * [current $block $unit]}]
        }
    }
    return $amps
}

# Footprint of a design: every finger, or every unit of a stack, as its
# gate with a margin for its contacts and diffusion on each side. Gate area
# alone rates 48 fingers of 1 um as well as 24 of 2 um, and the longer row
# doubles the cell.
proc ::dsz::engine::footprint {sizes} {
    variable finger_margin
    set area 0.0
    dict for {name size} $sizes {
        set units [expr {[dict exists $size stack] ? [dict get $size stack] : 1}]
        set area [expr {$area + [dict get $size nf] * $units \
            * ([dict get $size wf] + $finger_margin) * ([dict get $size L] + $finger_margin)}]
    }
    return $area
}

# Score a design as a dict: the shortfall below the margins (their negative
# sum), the supply current, the footprint, the worst margin and its name,
# and the worst margin of each corner. With a best score given, a design
# that can no longer beat it is cut short and marked pruned.
proc ::dsz::engine::score {block spec corners design {best ""}} {
    variable memo
    set key [list [dict get $block name] [dict get $block conditions] $spec [design_key $block $design]]
    if {[info exists memo] && [dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set result [rate $block $spec $corners $design $best]
    if {![info exists memo]} {
        set memo [dict create]
    }
    dict set memo $key $result
    return $result
}

proc ::dsz::engine::rate {block spec corners design best} {
    variable margin_cap
    variable warm
    set failed [dict create shortfall -1e9 supply 0.0 area 0.0 worst -1e9 reason "" corners {} pruned 0]
    if {[catch {resolve $block $design} block]} {
        return [dict replace $failed reason $block]
    }
    if {[catch {size $block $design} sizes]} {
        return [dict replace $failed reason $sizes]
    }
    set supply [supply_current $block $sizes]
    set area [footprint $sizes]
    set result [dict create supply $supply area $area pruned 0 corners {}]
    set feasible [expr {$best ne "" && [dict get $best shortfall] == 0.0}]
    if {$feasible && ![cheaper $supply $area $best]} {
        return [dict replace $result shortfall -1e12 worst -1e12 reason pruned pruned 1]
    }

    set margins [size_margins $sizes]
    set shortfall [shortfall_of $margins]
    foreach corner [corner_order $corners $best] {
        if {$best ne "" && $shortfall < [dict get $best shortfall] - 1e-9} {
            return [dict replace $result shortfall -1e12 worst -1e12 reason pruned pruned 1]
        }
        # A warm start from a distant design can run off, so a failure is
        # judged from the ideal start alone.
        if {[catch {predict $block $sizes $corner [warm_start $corner]} prediction]
            && [catch {predict $block $sizes $corner} prediction]} {
            return [dict replace $failed shortfall -1e8 worst -1e8 reason $prediction]
        }
        dict set warm $corner [dict get $prediction settled]
        set found [corner_margins $block $spec $corner $prediction]
        lappend margins {*}$found
        set shortfall [expr {$shortfall + [shortfall_of $found]}]
        set least [lindex [lsort -real -index 0 $found] 0 0]
        dict set result corners $corner [expr {$least eq "" ? 1.0 : $least}]
    }
    set worst [lindex [lsort -real -index 0 $margins] 0]
    return [dict replace $result shortfall $shortfall \
        worst [expr {min([lindex $worst 0], $margin_cap)}] reason [lindex $worst 1]]
}

# Settled voltages and currents of the last design predicted at a corner,
# which start the next one a few passes nearer its end
proc ::dsz::engine::warm_start {corner} {
    variable warm
    if {[info exists warm] && [dict exists $warm $corner]} {
        return [dict get $warm $corner]
    }
    return ""
}

proc ::dsz::engine::shortfall_of {margins} {
    set sum 0.0
    foreach margin $margins {
        set sum [expr {$sum + min(0.0, [lindex $margin 0])}]
    }
    return $sum
}

# Corners in the order of the best design's worst margins, so that a trial
# that will lose is found out at its first corners
proc ::dsz::engine::corner_order {corners best} {
    if {$best eq "" || [dict size [dict get $best corners]] != [llength $corners]} {
        return $corners
    }
    set ranked {}
    foreach corner $corners {
        lappend ranked [list $corner [dict get $best corners $corner]]
    }
    set order {}
    foreach pair [lsort -real -index 1 $ranked] {
        lappend order [lindex $pair 0]
    }
    return $order
}

# Whether a supply current and area beat a best score that meets every margin
proc ::dsz::engine::cheaper {supply area best} {
    set tolerance [expr {1e-9 * max(abs($supply), abs([dict get $best supply]))}]
    if {abs($supply - [dict get $best supply]) > $tolerance} {
        return [expr {$supply < [dict get $best supply]}]
    }
    return [expr {$area < [dict get $best area] - 1e-9}]
}

# The spec entries carry their own design margins, so once nothing falls
# short the search saves supply current, then footprint
proc ::dsz::engine::better {first second} {
    if {[dict get $first pruned]} {
        return 0
    }
    set shortA [dict get $first shortfall]
    set shortB [dict get $second shortfall]
    if {abs($shortA - $shortB) > 1e-9} {
        return [expr {$shortA > $shortB}]
    }
    return [cheaper [dict get $first supply] [dict get $first area] $second]
}

# Branch values of a design into the block's device currents
proc ::dsz::engine::resolve {block design} {
    set values [dict create]
    foreach name [dict keys [dict get $block branches]] {
        dict set values $name [dict get $design branch:$name ratio]
    }
    return [::dsz::topo::resolve $block $values]
}

proc ::dsz::engine::design_key {block design} {
    set words {}
    foreach variable [variables $block] {
        lappend words [dict get $design [lindex $variable 0] [lindex $variable 1]]
    }
    return [join $words ,]
}

# Design variables: gm/ID, L and finger width of every choice, L and
# finger width of every switch, and every branch current last, so that a
# pass fits the devices to the currents before it moves a current. The
# kind says whether a variable is stepped on a grid or tried value by value.
proc ::dsz::engine::variables {block} {
    set variables {}
    dict for {target choice} [dict get $block choices] {
        foreach key {gmid L wf} {
            lappend variables [list $target $key [dict get $choice $key] list]
        }
        if {[dict exists $choice stack] && [dict get $choice stack] ne {1}} {
            lappend variables [list $target stack [dict get $choice stack] list]
        }
    }
    dict for {name device} [dict get $block devices] {
        if {[dict exists $device switch_ron]} {
            lappend variables [list $name L [dict get $device switch_L] list]
            lappend variables [list $name wf [dict get $device switch_wf] list]
        }
    }
    foreach name [searched_branches $block] {
        lappend variables [list branch:$name ratio [dict get $block branches $name values] grid]
    }
    return $variables
}

# Branches that the search moves, the one that the trim study sets left out
proc ::dsz::engine::searched_branches {block} {
    set names [dict keys [dict get $block branches]]
    if {[dict exists $block trim] && [dict size [dict get $block trim]]} {
        set names [lsearch -all -inline -exact -not $names [dict get $block trim branch]]
    }
    return $names
}

# First design: every branch at its start, every list at its first value
proc ::dsz::engine::start_design {block} {
    set design [dict create]
    dict for {name branch} [dict get $block branches] {
        dict set design branch:$name ratio [dict get $branch start]
    }
    foreach variable [variables $block] {
        lassign $variable target key values kind
        if {$kind eq "list"} {
            dict set design $target $key [lindex $values 0]
        }
    }
    return $design
}

# The design with one branch moved by some grid steps, or "" off the grid
proc ::dsz::engine::step_branch {block name design steps} {
    set grid [dict get $block branches $name values]
    set index [lsearch -exact -real $grid [dict get $design branch:$name ratio]]
    set index [expr {$index + $steps}]
    if {$index < 0 || $index >= [llength $grid]} {
        return ""
    }
    dict set design branch:$name ratio [lindex $grid $index]
    return $design
}

# The design with every branch moved by the same grid steps, a branch at
# the end of its grid staying there, or "" when none can move
proc ::dsz::engine::step_all {block design steps} {
    set moved 0
    foreach name [searched_branches $block] {
        set grid [dict get $block branches $name values]
        set index [lsearch -exact -real $grid [dict get $design branch:$name ratio]]
        set target [expr {min(max($index + $steps, 0), [llength $grid] - 1)}]
        if {$target != $index} {
            dict set design branch:$name ratio [lindex $grid $target]
            set moved 1
        }
    }
    return [expr {$moved ? $design : ""}]
}

# Walk from a design in steps of 1, 2, 4 and 8 grid values, taking the best
# step that improves it, until none does in either direction. The longer
# steps look past a value where whole fingers or a headroom happen to fall
# badly, which would stop a walk of single steps.
proc ::dsz::engine::walk {block spec corners design best stepper counter} {
    upvar 1 $counter scored
    variable walk_steps
    set moved 0
    set direction -1
    set tried 0
    while {$tried < 2} {
        set found ""
        foreach length $walk_steps {
            set trial [{*}$stepper $design [expr {$direction * $length}]]
            if {$trial eq ""} {
                break
            }
            incr scored
            set result [score $block $spec $corners $trial [expr {$found eq "" ? $best : [lindex $found 1]}]]
            if {[better $result [expr {$found eq "" ? $best : [lindex $found 1]}]]} {
                set found [list $trial $result]
            }
        }
        if {$found eq ""} {
            incr tried
            set direction [expr {-$direction}]
            continue
        }
        lassign $found design best
        set moved 1
        set tried 0
    }
    return [list $moved $design $best]
}

# Coordinate search from the start design, fixed passes. A branch current
# walks its grid while the design improves, and so do all branches stepped
# together, because one current raised alone can break a rule that ties it
# to another (a cascode's share of its sink). A gm/ID, L or finger-width
# trial that does not improve the design is tried once more with each
# branch one step lower, because a higher gm/ID or a longer device is only
# worth its area when the current can then drop.
proc ::dsz::engine::search {block spec corners {passes 8} {log ""}} {
    variable memo
    variable warm
    set memo [dict create]
    set warm [dict create]
    set design [start_design $block]
    set best [score $block $spec $corners $design]
    set branches [searched_branches $block]
    set scored 0
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set moved 0
        foreach variable [variables $block] {
            lassign $variable target key values kind
            if {$kind eq "grid"} {
                set name [string range $target 7 end]
                lassign [walk $block $spec $corners $design $best \
                    [list ::dsz::engine::step_branch $block $name] scored] stepped design best
                set moved [expr {$moved || $stepped}]
                continue
            }
            foreach value $values {
                if {$value == [dict get $design $target $key]} {
                    continue
                }
                set trial $design
                dict set trial $target $key $value
                set candidates [list $trial]
                foreach name $branches {
                    set lower [step_branch $block $name $trial -1]
                    if {$lower ne ""} {
                        lappend candidates $lower
                    }
                }
                foreach candidate $candidates {
                    incr scored
                    set result [score $block $spec $corners $candidate $best]
                    if {[better $result $best]} {
                        set best $result
                        set design $candidate
                        set moved 1
                        break
                    }
                }
            }
        }
        if {[llength $branches] > 1} {
            lassign [walk $block $spec $corners $design $best \
                [list ::dsz::engine::step_all $block] scored] stepped design best
            set moved [expr {$moved || $stepped}]
        }
        if {$log ne ""} {
            {*}$log [format "pass %d: shortfall %.3f, worst margin %.3f (%s), supply %.3f uA, footprint %.1f um2, %d trials" \
                $pass [dict get $best shortfall] [dict get $best worst] [dict get $best reason] \
                [expr {[dict get $best supply] * 1e6}] [dict get $best area] $scored]
        }
        if {!$moved} {
            break
        }
    }
    return [list $design $best]
}
