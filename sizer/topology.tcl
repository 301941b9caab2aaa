# Topology and spec readers

namespace eval ::dsz::topo {
    variable block
    variable where ""
    variable roles {input tail sink cascode mirror load switch latch bias}
    variable types {nfet pfet}
    variable default_floor 0.25
    variable study_figures {balance_pct untrimmed_pct}
}

# Evaluate a block file command by command in a safe child, so that an error
# is reported with the file and the line of the command that raised it
proc ::dsz::topo::evaluate {path commands} {
    variable where
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set child [interp create -safe]
    foreach name $commands {
        interp alias $child $name {} ::dsz::topo::cmd_$name
    }

    set buffer ""
    set start 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {$buffer eq ""} {
            set start $number
        }
        append buffer $line "\n"
        if {![info complete $buffer]} {
            continue
        }
        set where "$path:$start"
        if {[catch {$child eval $buffer} message]} {
            interp delete $child
            if {[string match "$path:*" $message]} {
                error $message
            }
            error "$path:$start: $message"
        }
        set buffer ""
    }
    interp delete $child
    if {[string trim $buffer] ne ""} {
        error "$path:$start: command not complete at end of file"
    }
}

# Read blocks/BLOCK/topology.tcl into a fresh block dict, with the wiring
# capacitance of its nets
proc ::dsz::topo::load {path} {
    return [::dsz::wiring::attach [load_statements $path]]
}

# The topology alone. The wiring writer and check read the nets this way,
# so that a stale or damaged wiring.txt never stops them.
proc ::dsz::topo::load_statements {path} {
    variable block
    variable default_floor
    set block [dict create name "" ports {} pins {} reference {} \
        devices {} order {} groups {} choices {} nodes {} figures {} \
        flows {} requires {} rows {} supply "" ground "" file $path places {} centroids {} \
        interdigitated {} branches {} conditions {} holds {} floor $default_floor aheads {} trim {} \
        aspect {} wiring {}]
    evaluate $path {block ports pin supply ground reference branch device group \
        choose bias switch flow node hold figure require floor ahead row centroid interdigitate trim \
        aspect wiring}
    check
    set starts [dict create]
    dict for {name branch} [dict get $block branches] {
        dict set starts $name [dict get $branch start]
    }
    return [resolve $block $starts]
}

# Branch currents of one design: every device's current ratio from its
# formula, and the least-current member of each group as its unit
proc ::dsz::topo::resolve {block values} {
    dict for {name device} [dict get $block devices] {
        set formula [dict get $device current_formula]
        foreach branch [dict keys [dict get $block branches]] {
            if {![dict exists $values $branch]} {
                error "no value for branch $branch"
            }
            set formula [regsub -all "\\m$branch\\M" $formula "([dict get $values $branch])"]
        }
        if {[catch {expr $formula} ratio] || ![string is double -strict $ratio]} {
            error "[dict get $device where]: device $name: current '[dict get $device current_formula]' is not a number or a formula over branches"
        }
        if {$ratio < 0} {
            error "[dict get $device where]: device $name: current [dict get $device current_formula] is negative"
        }
        dict set block devices $name current $ratio
    }
    dict for {name group} [dict get $block groups] {
        set unit [lindex [dict get $group members] 0]
        foreach member [dict get $group members] {
            if {[dict get $block devices $member current] < [dict get $block devices $unit current]} {
                set unit $member
            }
        }
        dict set block groups $name unit $unit
    }
    dict set block values $values
    return $block
}

# Check cross references once the whole file is read
proc ::dsz::topo::check {} {
    variable block
    set path [dict get $block file]
    foreach key {name supply ground} {
        if {[dict get $block $key] eq ""} {
            error "$path: no '$key' command"
        }
    }
    if {[llength [dict get $block order]] == 0} {
        error "$path: no devices"
    }

    # every net must be a port, a node or a pin
    set known [concat [dict get $block ports] [dict keys [dict get $block nodes]] \
        [dict keys [dict get $block pins]]]
    dict for {net volts} [dict get $block holds] {
        if {$net ni $known} {
            error "[dict get $block places hold:$net]: hold: net '$net' is neither a port nor a node"
        }
    }
    dict for {name device} [dict get $block devices] {
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {$net ni $known} {
                error "[dict get $device where]: device $name: net '$net' is neither a port nor a node"
            }
        }
        if {[dict get $device role] eq "switch" && ![dict exists $device switch_ron]} {
            error "[dict get $device where]: switch $name has no 'switch' command"
        }
        if {![dict exists $block choices $name] && ![dict exists $device group]
            && ![dict exists $device vgs_target] && ![dict exists $device switch_ron]} {
            error "[dict get $device where]: device $name has no choices"
        }
    }

    # keep the names floor_DEVICE for the engine's floors
    dict for {name require} [dict get $block requires] {
        if {[regexp {^floor_(.+)$} $name -> device] && [dict exists $block devices $device]} {
            error "[dict get $block places require:$name]: require $name: the name is kept for the floor of $device"
        }
    }

    # every device must sit in one row
    set placed {}
    foreach row [dict get $block rows] {
        foreach name [dict get $row devices] {
            if {$name in $placed} {
                error "[dict get $row where]: device $name placed twice"
            }
            lappend placed $name
        }
    }
    foreach name [dict get $block order] {
        if {$name ni $placed} {
            error "$path: device $name is in no row"
        }
    }

    # match each interdigitate statement to one row
    foreach statement [dict get $block interdigitated] {
        set names [dict get $statement devices]
        set match {}
        foreach row [dict get $block rows] {
            if {[lsort [dict get $row devices]] eq [lsort $names]} {
                set match $row
            }
        }
        if {![llength $match]} {
            error "[dict get $statement where]: interdigitate [join $names]: no row holds exactly these devices"
        }
        foreach pair [dict get $block centroids] {
            if {[lindex $pair 0] in $names} {
                error "[dict get $statement where]: interdigitate [join $names]: the row also holds the centroid pair [join $pair]"
            }
        }
    }
}

# Split trailing key value pairs, refusing keys that are not allowed
proc ::dsz::topo::options {args allowed} {
    if {[llength $args] % 2} {
        error "odd number of option words: $args"
    }
    foreach {key value} $args {
        if {$key ni $allowed} {
            error "unknown option '$key' (allowed: [join $allowed {, }])"
        }
    }
    return $args
}

proc ::dsz::topo::cmd_block {name} {
    variable block
    dict set block name $name
}

proc ::dsz::topo::cmd_ports {args} {
    variable block
    dict set block ports $args
}

proc ::dsz::topo::cmd_pin {net volts} {
    variable block
    if {![string is double -strict $volts]} {
        error "pin $net: voltage '$volts' is not a number"
    }
    dict set block pins $net $volts
}

proc ::dsz::topo::cmd_supply {net} {
    variable block
    dict set block supply $net
}

proc ::dsz::topo::cmd_ground {net} {
    variable block
    dict set block ground $net
}

proc ::dsz::topo::cmd_reference {net amps} {
    variable block
    if {![string is double -strict $amps] || $amps <= 0} {
        error "reference $net: current '$amps' is not a positive number"
    }
    dict set block reference [dict create net $net current $amps]
}

# branch NAME start RATIO values {RATIO...}: a branch current that the
# search chooses, as a multiple of the reference, stepped on its sorted grid
proc ::dsz::topo::cmd_branch {name args} {
    variable block
    variable where
    set given [options $args {start values}]
    foreach key {start values} {
        if {![dict exists $given $key]} {
            error "branch $name: missing '$key'"
        }
    }
    if {![regexp {^[A-Za-z_]\w*$} $name]} {
        error "branch $name: not a name"
    }
    if {[dict exists $block branches $name]} {
        error "branch $name declared twice"
    }
    foreach value [concat [list [dict get $given start]] [dict get $given values]] {
        if {![string is double -strict $value] || $value <= 0} {
            error "branch $name: value '$value' is not a positive number"
        }
    }
    set grid [lsort -real -unique [dict get $given values]]
    if {[lsearch -exact -real $grid [dict get $given start]] < 0} {
        error "branch $name: start [dict get $given start] is not one of its values"
    }
    dict set block branches $name [dict create start [dict get $given start] values $grid where $where]
}

# device NAME TYPE d D g G s S b B role ROLE current RATIO vds V vsb V
proc ::dsz::topo::cmd_device {name type args} {
    variable block
    variable roles
    variable types
    variable where
    if {$type ni $types} {
        error "device $name: unknown type '$type'"
    }
    if {[dict exists $block devices $name]} {
        error "device $name declared twice"
    }
    set given [options $args {d g s b role current vds vsb sat}]
    foreach key {d g s b role current vds vsb} {
        if {![dict exists $given $key]} {
            error "device $name: missing '$key'"
        }
    }
    set role [dict get $given role]
    if {$role ni $roles} {
        error "device $name: unknown role '$role'"
    }

    # a current is a number or a formula over branches declared before it
    set formula [dict get $given current]
    set words [regexp -all -inline {\m[A-Za-z_]\w*} $formula]
    foreach word $words {
        if {![dict exists $block branches $word]} {
            error "device $name: current '$formula' reads '$word', which is no branch declared above"
        }
    }
    dict set given current_formula $formula
    dict set given current 0.0
    foreach key {vds vsb} {
        if {![string is double -strict [dict get $given $key]]} {
            error "device $name: $key '[dict get $given $key]' is not a number"
        }
    }
    set saturated [expr {$role ni {switch latch}}]
    if {[dict exists $given sat]} {
        set saturated [dict get $given sat]
    }
    set device [dict merge $given [dict create name $name type $type \
        sat $saturated where $where]]
    dict set block devices $name $device
    dict lappend block order $name
}

# group NAME DEVICE...: one L and one finger width, currents as finger counts
proc ::dsz::topo::cmd_group {name args} {
    variable block
    variable where
    if {[llength $args] < 2} {
        error "group $name needs two devices at least"
    }
    set type ""
    foreach member $args {
        if {![dict exists $block devices $member]} {
            error "group $name: unknown device '$member'"
        }
        if {[dict exists $block devices $member group]} {
            error "group $name: device $member is already in group [dict get $block devices $member group]"
        }
        set memberType [dict get $block devices $member type]
        if {$type ne "" && $memberType ne $type} {
            error "group $name mixes nfet and pfet"
        }
        set type $memberType
    }

    # the device of least current becomes the unit once currents are known
    foreach member $args {
        dict set block devices $member group $name
    }
    dict set block groups $name [dict create members $args unit [lindex $args 0] where $where]
}

# choose DEVICE-OR-GROUP gmid {...} L {...} wf {...} stack {...}
proc ::dsz::topo::cmd_choose {target args} {
    variable block
    variable where
    set given [options $args {gmid L wf stack}]
    if {![dict exists $given stack]} {
        dict set given stack {1}
    }
    foreach count [dict get $given stack] {
        if {![string is integer -strict $count] || $count < 1} {
            error "choose $target: stack count '$count' is not a whole number above zero"
        }
    }
    foreach key {gmid L wf} {
        if {![dict exists $given $key] || [llength [dict get $given $key]] == 0} {
            error "choose $target: missing '$key'"
        }
        foreach value [dict get $given $key] {
            if {![string is double -strict $value] || $value <= 0} {
                error "choose $target: $key value '$value' is not a positive number"
            }
        }
    }
    if {[dict exists $block groups $target]} {
        set members [dict get $block groups $target members]
    } elseif {[dict exists $block devices $target]} {
        if {[dict exists $block devices $target group]} {
            error "choose $target: device is in group [dict get $block devices $target group]; choose for the group"
        }
        set members [list $target]
    } else {
        error "choose: unknown device or group '$target'"
    }
    dict set block choices $target [dict merge $given [dict create members $members where $where]]
}

# bias DEVICE vgs EXPR L {...} wf {...}: a diode sized for a gate voltage at tt
proc ::dsz::topo::cmd_bias {name args} {
    variable block
    if {![dict exists $block devices $name]} {
        error "bias: unknown device '$name'"
    }
    set given [options $args {vgs L wf stack}]
    foreach key {vgs L wf} {
        if {![dict exists $given $key]} {
            error "bias $name: missing '$key'"
        }
    }
    set stacks {1}
    if {[dict exists $given stack]} {
        set stacks [dict get $given stack]
    }
    foreach count $stacks {
        if {![string is integer -strict $count] || $count < 1} {
            error "bias $name: stack count '$count' is not a whole number above zero"
        }
    }
    dict set block devices $name bias_stack $stacks
    dict set block devices $name vgs_target [dict get $given vgs]
    dict set block devices $name bias_L [dict get $given L]
    dict set block devices $name bias_wf [dict get $given wf]
}

# switch DEVICE ron OHMS L {...} wf {...}: a switch sized from the low-VDS
# rows so that its on-resistance stays below OHMS at every corner
proc ::dsz::topo::cmd_switch {name args} {
    variable block
    if {![dict exists $block devices $name]} {
        error "switch: unknown device '$name'"
    }
    if {[dict get $block devices $name role] ne "switch"} {
        error "switch $name: the device's role is not switch"
    }
    set given [options $args {ron L wf}]
    foreach key {ron L wf} {
        if {![dict exists $given $key]} {
            error "switch $name: missing '$key'"
        }
    }
    set ohms [dict get $given ron]
    if {![string is double -strict $ohms] || $ohms <= 0} {
        error "switch $name: on-resistance '$ohms' is not a positive number"
    }
    dict set block devices $name switch_ron $ohms
    dict set block devices $name switch_L [dict get $given L]
    dict set block devices $name switch_wf [dict get $given wf]
}

# flow DEVICE FORMULA: the device's current at a corner, mirror(DIODE) for a
# mirror output that shares its diode's gate voltage
proc ::dsz::topo::cmd_flow {name formula} {
    variable block
    variable where
    if {![dict exists $block devices $name]} {
        error "flow: unknown device '$name'"
    }
    if {[dict exists $block flows $name]} {
        error "flow of $name given twice"
    }
    if {[regexp {^\s*mirror\(\s*([A-Za-z_]\w*)\s*\)\s*$} $formula -> diode]} {
        if {![dict exists $block devices $diode]} {
            error "flow $name: unknown diode '$diode'"
        }
        set device [dict get $block devices $name]
        set source [dict get $block devices $diode]
        if {[dict get $source d] ne [dict get $source g]} {
            error "flow $name: $diode is not diode-connected"
        }
        if {[dict get $device g] ne [dict get $source g] || [dict get $device s] ne [dict get $source s]} {
            error "flow $name: gate and source differ from those of $diode"
        }
    }
    dict set block flows $name $formula
    dict set block places flow:$name $where
}

proc ::dsz::topo::cmd_node {net formula} {
    variable block
    variable where
    dict set block nodes $net $formula
    dict set block places node:$net $where
}

# hold NET VOLTS: the level of a net while the switches are predicted, for a
# block whose switches and logic are compared in another phase than its
# amplifiers (a latch's reset phase)
proc ::dsz::topo::cmd_hold {net volts} {
    variable block
    variable where
    if {![string is double -strict $volts]} {
        error "hold $net: level '$volts' is not a number"
    }
    if {[dict exists $block holds $net]} {
        error "hold $net given twice"
    }
    dict set block holds $net $volts
    dict set block places hold:$net $where
}

proc ::dsz::topo::cmd_figure {name formula} {
    variable block
    variable where
    dict set block figures $name $formula
    dict set block places figure:$name $where
}

# require NAME LEFT >= RIGHT
proc ::dsz::topo::cmd_require {name left relation right} {
    variable block
    variable where
    if {$relation ne ">="} {
        error "require $name: only '>=' is allowed"
    }
    dict set block requires $name [dict create left $left right $right]
    dict set block places require:$name $where
}

# floor SHARE: the share of its current that every difference flow keeps
# at four sigma
proc ::dsz::topo::cmd_floor {share} {
    variable block
    variable where
    if {[dict exists $block places floor]} {
        error "floor given twice, first at [dict get $block places floor]"
    }
    if {![string is double -strict $share] || !($share > 0 && $share < 1)} {
        error "floor: share '$share' is not a number between 0 and 1"
    }
    dict set block floor [expr {double($share)}]
    dict set block places floor $where
}

# ahead POSITIVE NEGATIVE FORMULA: the differential input, in volts at one
# sigma, that the stages ahead put on a pair
proc ::dsz::topo::cmd_ahead {positive negative formula} {
    variable block
    variable where
    if {$positive eq $negative} {
        error "ahead $positive $negative: the two sides are one device"
    }
    foreach name [list $positive $negative] {
        if {![dict exists $block devices $name]} {
            error "ahead: unknown device '$name'"
        }
        set role [dict get $block devices $name role]
        if {$role ne "input"} {
            error "ahead $positive $negative: $name has role $role, not input"
        }
        foreach earlier [dict get $block aheads] {
            if {$name in [list [dict get $earlier positive] [dict get $earlier negative]]} {
                error "ahead $positive $negative: $name is already in the ahead statement at [dict get $earlier where]"
            }
        }
    }
    dict lappend block aheads [dict create positive $positive negative $negative \
        formula $formula where $where]
    dict set block places ahead:[llength [dict get $block aheads]] $where
}

# trim plus P minus M legs {...} pedestal D on {...} dump {...} pins {...}
# branch B nominal CODE samples N seed S: binary legs steered into the minus
# source when their pin is high, a pedestal under the plus source, and the
# branch that the trim study sets
proc ::dsz::topo::cmd_trim {args} {
    variable block
    variable where
    set keys {plus minus legs pedestal on dump pins branch nominal samples seed}
    if {[dict size [dict get $block trim]]} {
        error "trim given twice, first at [dict get $block trim where]"
    }
    set given [options $args $keys]
    foreach key $keys {
        if {![dict exists $given $key]} {
            error "trim: missing '$key'"
        }
    }

    # check the devices and their roles
    foreach key {plus minus pedestal legs on dump} {
        foreach name [dict get $given $key] {
            if {![dict exists $block devices $name]} {
                error "trim: $key: unknown device '$name'"
            }
            set switching [expr {[dict get $block devices $name role] eq "switch"}]
            if {$switching != ($key in {on dump})} {
                error "trim: $key device $name has role [dict get $block devices $name role]"
            }
        }
    }
    foreach key {plus minus pedestal} {
        if {[llength [dict get $given $key]] != 1} {
            error "trim: $key names [llength [dict get $given $key]] devices, not one"
        }
    }
    set pins [dict get $given pins]
    if {[llength $pins] == 0} {
        error "trim: no pins"
    }
    foreach key {legs on dump} {
        if {[llength [dict get $given $key]] != [llength $pins]} {
            error "trim: [llength [dict get $given $key]] $key for [llength $pins] pins"
        }
    }
    foreach pin $pins {
        if {$pin ni [dict get $block ports]} {
            error "trim: pin '$pin' is not a port"
        }
    }
    if {![dict exists $block branches [dict get $given branch]]} {
        error "trim: unknown branch '[dict get $given branch]'"
    }

    # check the numbers
    set codes [expr {1 << [llength $pins]}]
    set nominal [dict get $given nominal]
    if {![string is integer -strict $nominal] || $nominal < 0 || $nominal >= $codes} {
        error "trim: nominal code '$nominal' is not a whole number from 0 to [expr {$codes - 1}]"
    }
    if {![string is integer -strict [dict get $given samples]] || [dict get $given samples] < 2} {
        error "trim: samples '[dict get $given samples]' is not a whole number of two or more"
    }
    if {![string is wideinteger -strict [dict get $given seed]] || [dict get $given seed] < 0} {
        error "trim: seed '[dict get $given seed]' is not a whole number"
    }

    # Each leg's on switch joins its drain to the minus source and its dump
    # switch joins it elsewhere, with the gates that the writer decodes.
    set sink [dict get $block devices [dict get $given minus] d]
    foreach leg [dict get $given legs] on [dict get $given on] dump [dict get $given dump] pin $pins {
        set drain [dict get $block devices $leg d]
        set onEnds [list [dict get $block devices $on d] [dict get $block devices $on s]]
        if {[lsort $onEnds] ne [lsort [list $drain $sink]]} {
            error "trim: on switch $on does not join leg $leg's drain $drain to $sink"
        }
        if {$drain ni [list [dict get $block devices $dump d] [dict get $block devices $dump s]]} {
            error "trim: dump switch $dump does not reach leg $leg's drain $drain"
        }
        foreach switch [list $on $dump] gate [list $pin ${pin}b] {
            if {[dict get $block devices $switch g] ne $gate} {
                error "trim: switch $switch has gate [dict get $block devices $switch g], not $gate"
            }
        }
    }
    set pedestal [dict get $given pedestal]
    set diode [dict get $block devices [dict get $given plus] g]
    if {[dict get $block devices $pedestal d] ne $diode} {
        error "trim: pedestal $pedestal does not feed $diode, the gate of [dict get $given plus]"
    }
    dict set block trim [dict merge $given [dict create where $where]]
}

# centroid A B: the two devices of a matched group are drawn interleaved
# ABBA in their row with a dummy at each end, so their finger count is even
proc ::dsz::topo::cmd_centroid {first second} {
    variable block
    foreach name [list $first $second] {
        if {![dict exists $block devices $name]} {
            error "centroid: unknown device '$name'"
        }
    }
    set group ""
    if {[dict exists $block devices $first group]} {
        set group [dict get $block devices $first group]
    }
    if {$group eq "" || ![dict exists $block devices $second group]
        || [dict get $block devices $second group] ne $group} {
        error "centroid: $first and $second are not in one group"
    }
    dict set block groups $group even 1
    dict lappend block centroids [list $first $second]
}

# interdigitate DEVICE...: the stacks of one matched group are drawn as
# columns in their own row, in mirror-pair order between dummies
proc ::dsz::topo::cmd_interdigitate {args} {
    variable block
    variable where
    if {[llength $args] < 2} {
        error "interdigitate needs two devices at least"
    }
    set group ""
    foreach name $args {
        if {[llength [lsearch -all -exact $args $name]] > 1} {
            error "interdigitate: device $name is named twice"
        }
        if {![dict exists $block devices $name]} {
            error "interdigitate: unknown device '$name'"
        }
        if {![dict exists $block devices $name group]} {
            error "interdigitate: device $name is in no group"
        }
        set own [dict get $block devices $name group]
        if {$group eq ""} {
            set group $own
            set first $name
        } elseif {$own ne $group} {
            error "interdigitate: $first is in group $group and $name in group $own"
        }
        foreach earlier [dict get $block interdigitated] {
            if {$name in [dict get $earlier devices]} {
                error "interdigitate: device $name is already interdigitated at [dict get $earlier where]"
            }
        }
    }
    dict lappend block interdigitated [dict create devices $args where $where]
}

proc ::dsz::topo::cmd_row {type args} {
    variable block
    variable types
    variable where
    if {$type ni $types} {
        error "row: unknown type '$type'"
    }
    foreach name $args {
        if {![dict exists $block devices $name]} {
            error "row: unknown device '$name'"
        }
        if {[dict get $block devices $name type] ne $type} {
            error "row: device $name is not an $type"
        }
    }
    dict lappend block rows [dict create type $type devices $args where $where]
}

# aspect TARGET: the layout's width over its height, which the writer's
# placement aims at
proc ::dsz::topo::cmd_aspect {args} {
    variable block
    variable where
    if {[llength $args] != 1} {
        error "aspect needs one target, the width over the height"
    }
    set target [lindex $args 0]
    if {![string is double -strict $target] || !($target > 0 && $target < Inf)} {
        error "aspect: target '$target' is not a positive number"
    }
    if {[dict exists $block places aspect]} {
        error "aspect given twice, first at [dict get $block places aspect]"
    }
    dict set block aspect [dict create target $target where $where]
    dict set block places aspect $where
}

# wiring flat FARADS: one wiring capacitance for every net, in place of
# the extracted wiring.txt
proc ::dsz::topo::cmd_wiring {args} {
    variable block
    variable where
    if {[llength $args] != 2 || [lindex $args 0] ne "flat"} {
        error "wiring needs 'flat FARADS', one capacitance for every net"
    }
    set farads [lindex $args 1]
    if {![string is double -strict $farads] || !($farads >= 0 && $farads < Inf)} {
        error "wiring flat: '$farads' is not a capacitance of zero or more"
    }
    if {[dict exists $block places wiring]} {
        error "wiring given twice, first at [dict get $block places wiring]"
    }
    dict set block wiring [dict create source flat farads [expr {double($farads)}] where $where]
    dict set block places wiring $where
}

# Read blocks/BLOCK/spec.tcl: entry ROW figure NAME min|max LIMIT margin M
proc ::dsz::topo::load_spec {path} {
    variable spec
    set spec [dict create]
    evaluate $path {entry}
    return $spec
}

proc ::dsz::topo::cmd_entry {row args} {
    variable spec
    variable where
    set given [options $args {figure min max margin predicted when}]
    if {![dict exists $given figure]} {
        error "entry $row: missing 'figure'"
    }
    if {![dict exists $given when]} {
        dict set given when {}
    }
    set conditions [dict get $given when]
    if {[catch {dict size $conditions}]} {
        error "entry $row: 'when' must be pairs of a condition name and a value"
    }
    dict for {name value} $conditions {
        if {![regexp {^[A-Za-z_]\w*$} $name]} {
            error "entry $row: condition '$name' is not a name"
        }
        if {![string is double -strict $value]} {
            error "entry $row: condition $name value '$value' is not a number"
        }
    }
    if {[dict exists $given min] == [dict exists $given max]} {
        error "entry $row: give exactly one of 'min' and 'max'"
    }
    if {![dict exists $given margin]} {
        error "entry $row: missing 'margin'"
    }
    foreach key {min max margin} {
        if {[dict exists $given $key] && ![string is double -strict [dict get $given $key]]} {
            error "entry $row: $key '[dict get $given $key]' is not a number"
        }
    }
    if {[dict get $given margin] < 0} {
        error "entry $row: margin must not be negative"
    }
    if {[dict exists $spec $row]} {
        error "entry $row given twice"
    }
    dict set spec $row [dict merge [dict create predicted 1] $given [dict create where $where]]
}

# Condition values of a spec, one value a name
proc ::dsz::topo::conditions {spec} {
    set values [dict create]
    set givers [dict create]
    dict for {row entry} $spec {
        dict for {name value} [dict get $entry when] {
            if {[dict exists $values $name] && [dict get $values $name] != $value} {
                error "[dict get $entry where]: $row gives condition $name as $value, and [dict get $givers $name] gives it as [dict get $values $name]"
            }
            dict set values $name $value
            dict set givers $name $row
        }
    }
    return $values
}

# Conditions that a formula reads, through the figures that it reads as well
proc ::dsz::topo::formula_conditions {block formula {seen {}}} {
    set found [regexp -all -inline {\mcond\(\s*[A-Za-z_]\w*\s*\)} $formula]
    set names {}
    foreach call $found {
        regexp {\(\s*([A-Za-z_]\w*)\s*\)} $call -> name
        lappend names $name
    }
    foreach call [regexp -all -inline {\mfig\(\s*[A-Za-z_]\w*\s*\)} $formula] {
        regexp {\(\s*([A-Za-z_]\w*)\s*\)} $call -> figure
        if {$figure in $seen || ![dict exists $block figures $figure]} {
            continue
        }
        lappend seen $figure
        lappend names {*}[formula_conditions $block [dict get $block figures $figure] $seen]
    }
    return [lsort -unique $names]
}

# Every entry names exactly the conditions that its figure reads, and every
# rule reads only conditions that the spec gives
proc ::dsz::topo::check_conditions {block spec} {
    variable study_figures
    set problems {}
    set given [conditions $spec]
    dict for {row entry} $spec {
        set figure [dict get $entry figure]
        if {[dict exists $block trim] && [dict size [dict get $block trim]] && $figure in $study_figures} {
            if {[dict size [dict get $entry when]]} {
                lappend problems "[dict get $entry where]: $row: figure $figure comes from the trim study, which reads no condition"
            }
            continue
        }
        if {![dict exists $block figures $figure]} {
            if {[dict get $entry predicted]} {
                lappend problems "[dict get $entry where]: $row: the topology has no figure $figure"
            }
            continue
        }
        set read [formula_conditions $block "fig($figure)"]
        set named [dict keys [dict get $entry when]]
        foreach name $read {
            if {$name ni $named} {
                lappend problems "[dict get $entry where]: $row: figure $figure reads condition $name, which the entry does not name"
            }
        }
        foreach name $named {
            if {$name ni $read} {
                lappend problems "[dict get $entry where]: $row: condition $name is never read by figure $figure"
            }
        }
    }
    dict for {name require} [dict get $block requires] {
        foreach side {left right} {
            foreach condition [formula_conditions $block [dict get $require $side]] {
                if {![dict exists $given $condition]} {
                    lappend problems "[dict get $block places require:$name]: require $name reads condition $condition, which no spec entry gives"
                }
            }
        }
    }
    foreach ahead [dict get $block aheads] {
        foreach condition [formula_conditions $block [dict get $ahead formula]] {
            if {![dict exists $given $condition]} {
                lappend problems "[dict get $ahead where]: ahead [dict get $ahead positive] [dict get $ahead negative] reads condition $condition, which no spec entry gives"
            }
        }
    }
    return $problems
}

# Keys of the open items in a pending file
proc ::dsz::topo::read_pending {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set keys {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend keys [lindex [split $line " \t"] 0]
    }
    return $keys
}

# Whether a pending key of any design, such as channel:spec:ota_gain or a
# pattern of it, holds an item such as spec:ota_gain
proc ::dsz::topo::pending_holds {keys item} {
    foreach key $keys {
        set colon [string first : $key]
        if {$colon < 0} {
            continue
        }
        if {[string match [string range $key $colon+1 end] $item]} {
            return 1
        }
    }
    return 0
}

# Locked rows of a cell that bind, stretch rows left out
proc ::dsz::topo::binding_rows {limits cell} {
    set rows {}
    foreach row [::dsz::toml::array $limits spec] {
        if {![dict exists $row cell] || [dict get $row cell] ne $cell} {
            continue
        }
        if {[dict exists $row stretch] && [string is true -strict [dict get $row stretch]]} {
            continue
        }
        lappend rows [dict get $row name]
    }
    return $rows
}

# Compare spec entries with the locked rows of one cell
proc ::dsz::topo::check_spec {spec limits cell} {
    set problems {}
    set rows {}
    foreach row [::dsz::toml::array $limits spec] {
        if {![dict exists $row cell] || [dict get $row cell] ne $cell} {
            continue
        }
        set name [dict get $row name]
        lappend rows $name
        if {![dict exists $spec $name]} {
            lappend problems "locked row $name of $cell has no spec entry"
            continue
        }
        set entry [dict get $spec $name]
        set figure [lindex [split [dict get $row figure] .] end]
        if {[dict get $entry figure] ne $figure} {
            lappend problems "[dict get $entry where]: $name figure [dict get $entry figure] differs from the lock's $figure"
        }
        foreach bound {min max} {
            set locked [dict exists $row $bound]
            set mine [dict exists $entry $bound]
            if {$locked != $mine} {
                lappend problems "[dict get $entry where]: $name bound '$bound' differs from the lock"
            } elseif {$locked && [dict get $row $bound] != [dict get $entry $bound]} {
                lappend problems "[dict get $entry where]: $name $bound [dict get $entry $bound] differs from the lock's [dict get $row $bound]"
            }
        }
    }
    dict for {name entry} $spec {
        if {$name ni $rows} {
            lappend problems "[dict get $entry where]: $name is not a locked row of $cell"
        }
    }
    return $problems
}
