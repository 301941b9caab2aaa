# Writers of the sizer's outputs

namespace eval ::dsz::output {}

proc ::dsz::output::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::dsz::output::number {value} {
    return [format %.6g $value]
}

# One record line: kind word, then key value pairs
proc ::dsz::output::record {kind pairs} {
    set words [list $kind]
    foreach {key value} $pairs {
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [number $value]
        }
        lappend words $key $value
    }
    return [join $words " "]
}

# predicted.txt: provenance of every size, then every corner
proc ::dsz::output::predicted {path block spec sizes predictions verdicts supply {study {}}} {
    set lines [list "# predicted figures of [dict get $block name], written by sizer/size.tcl"]
    lappend lines "# branch: chosen branch currents as multiples of the reference, or the trim study's divider; condition: values from the spec; hold: net levels while switches are predicted"
    # The trim study's branch divides a current, so it has no current of its own.
    set divider [expr {[dict exists $block trim branch] ? [dict get $block trim branch] : ""}]
    dict for {name value} [dict get $block values] {
        if {$name eq $divider} {
            lappend lines [record branch [list name $name divider $value]]
            continue
        }
        lappend lines [record branch [list name $name ratio $value \
            id [expr {$value * [dict get $block reference current]}]]]
    }
    dict for {name value} [dict get $block conditions] {
        lappend lines [record condition [list name $name value $value]]
    }
    dict for {net volts} [dict get $block holds] {
        lappend lines [record hold [list net $net volts $volts]]
    }
    lappend lines [record supply [list id $supply]]
    lappend lines "# size: typical-corner choice of each device and the table rows behind its width"
    foreach name [dict get $block order] {
        set device [dict get $block devices $name]
        set size [dict get $sizes $name]
        lappend lines [record size [list device $name type [dict get $device type] \
            role [dict get $device role] sat [dict get $device sat] \
            L [dict get $size L] stack [stack_of $size] wf [dict get $size wf] nf [dict get $size nf] \
            W [expr {[dict get $size nf] * [dict get $size wf]}] \
            id [::dsz::engine::current $block $name] via [dict get $size via] \
            [dict get $size via] [dict get $size target] \
            unit [dict get $size unit] ratio [dict get $size ratio] \
            even [expr {[dict exists $size even] ? [dict get $size even] : 0}] \
            exact [dict get $size exact] \
            corner [expr {[dict exists $size sizing_corner] ? [dict get $size sizing_corner] : "tt"}] \
            vds [dict get $size vds] \
            vsb [dict get $size vsb] lo [dict get $size lo] hi [dict get $size hi] \
            weight [dict get $size weight] idw [dict get $size idw] \
            table [dict get $size table]]]
    }

    dict for {corner result} $predictions {
        lappend lines "# corner $corner"
        foreach name [dict get $block order] {
            set op [dict get $result ops $name]
            set count [stack_of [dict get $sizes $name]]
            set pairs [list id [dict get $op id] gm [dict get $op gm] gmb [dict get $op gmb] \
                gds [dict get $op gds] vgs [dict get $op vgs] vds [dict get $op vds] \
                vsb [dict get $op vsb] vdsat [dict get $op vdsat] \
                headroom [dict get $op headroom] sigma [dict get $op sigma]]
            if {[dict exists $op ron]} {
                lappend pairs ron [dict get $op ron] on [dict get $op on] rdrive [dict get $op rdrive] \
                    railed [dict get $op railed]
            }
            if {$count == 1} {
                lappend lines [record op [concat [list corner $corner device $name \
                    role [dict get $block devices $name role] \
                    sat [dict get $block devices $name sat]] $pairs]]
                continue
            }

            # A unit of a stack is not compared alone, so it is written with
            # sat 0 and the whole stack's figures.
            for {set unit 1} {$unit <= $count} {incr unit} {
                lappend lines [record op [concat [list corner $corner device ${name}_$unit \
                    role [dict get $block devices $name role] sat 0 stack $name] $pairs]]
            }
        }
        dict for {net volts} [dict get $result volts] {
            lappend lines [record node [list corner $corner net $net volts $volts]]
        }
        dict for {name value} [dict get $result figures] {
            lappend lines [record figure [list corner $corner name $name value $value]]
        }
        dict for {name pair} [dict get $result requires] {
            lassign $pair left right
            lappend lines [record require [list corner $corner name $name left $left \
                right $right verdict [expr {$left >= $right ? "met" : "miss"}]]]
        }
    }

    foreach verdict $verdicts {
        lappend lines [record spec $verdict]
    }

    # add the trim rule and every code's nominal ratio
    if {[llength $study]} {
        lappend lines "# trim: the step and nominal code of the rule, and each code's I_REF- over I_REF+ at [dict get $study measure]"
        lappend lines [record trim [list branch [dict get $study branch] ratio [dict get $study value] \
            step [dict get $study step] nominal [dict get $study nominal] \
            width [dict get $study width] needed [dict get $study needed] \
            samples [dict get $study samples] seed [dict get $study seed] \
            reference [dict get $study reference] measure [dict get $study measure] \
            pins [join [dict get $study pins] ,]]]

        # Bits keep their leading zeros and ratios six decimals, so these
        # records bypass the number format of the others.
        dict for {code entry} [dict get $study codes] {
            lappend lines [format "trim_code code %d bits %s ratio %.6f" $code \
                [dict get $entry bits] [dict get $entry ratio]]
        }
    }
    spit $path "[join $lines \n]\n"
}

# Judge every spec entry at every corner against its limit
proc ::dsz::output::verdicts {spec predictions} {
    set verdicts {}
    dict for {row entry} $spec {
        if {![dict get $entry predicted]} {
            lappend verdicts [list row $row figure [dict get $entry figure] \
                corner all value none limit none verdict unpredicted]
            continue
        }
        dict for {corner result} $predictions {
            set value [dict get $result figures [dict get $entry figure]]
            if {[dict exists $entry min]} {
                set limit [dict get $entry min]
                set met [expr {$value >= $limit}]
                set bound min
            } else {
                set limit [dict get $entry max]
                set met [expr {$value <= $limit}]
                set bound max
            }
            lappend verdicts [list row $row figure [dict get $entry figure] \
                corner $corner value $value $bound $limit \
                margin [dict get $entry margin] verdict [expr {$met ? "met" : "miss"}]]
        }
    }
    return $verdicts
}

# sizes.tcl: the chosen sizes, read by the netlist and layout writer
proc ::dsz::output::sizes {path block sizes} {
    set lines [list "# sizes of [dict get $block name], written by sizer/size.tcl"]
    foreach name [dict get $block order] {
        set size [dict get $sizes $name]
        lappend lines [list $name [dict create L [dict get $size L] \
            wf [dict get $size wf] nf [dict get $size nf] stack [stack_of $size]]]
    }
    spit $path "[join $lines \n]\n"
}

proc ::dsz::output::read_sizes {path} {
    set text [::dsz::read_text $path "; run make size first"]
    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path:$number: cannot parse '$line'"
        }
        lassign $line name size
        foreach key {L wf nf} {
            if {![dict exists $size $key] || ![string is double -strict [dict get $size $key]]} {
                error "$path:$number: device $name has no number for '$key'"
            }
        }
        dict set sizes $name $size
    }
    return $sizes
}

proc ::dsz::output::stack_of {size} {
    return [expr {[dict exists $size stack] ? [dict get $size stack] : 1}]
}

# Gate nets of the on and dump switches of trim bit K
proc ::dsz::output::trim_gates {block bit} {
    set pin [lindex [dict get $block trim pins] $bit]
    return [list $pin ${pin}b]
}

# Drawn devices: a stack of k units becomes k series devices NAME_1 to
# NAME_k from drain to source, joined by nets NAME_n1 to NAME_n(k-1)
proc ::dsz::output::units {block sizes} {
    set gates [dict create]
    if {[dict exists $block trim] && [dict size [dict get $block trim]]} {
        set bit 0
        foreach on [dict get $block trim on] dump [dict get $block trim dump] {
            lassign [trim_gates $block $bit] onGate dumpGate
            dict set gates $on $onGate
            dict set gates $dump $dumpGate
            incr bit
        }
    }
    set devices {}
    foreach name [dict get $block order] {
        set info [dict get $block devices $name]
        if {[dict exists $gates $name]} {
            dict set info g [dict get $gates $name]
        }
        set size [dict get $sizes $name]
        set count [stack_of $size]
        for {set unit 1} {$unit <= $count} {incr unit} {
            set drain [expr {$unit == 1 ? [dict get $info d] : "${name}_n[expr {$unit - 1}]"}]
            set source [expr {$unit == $count ? [dict get $info s] : "${name}_n$unit"}]
            lappend devices [dict create name [expr {$count > 1 ? "${name}_$unit" : $name}] \
                type [dict get $info type] L [dict get $size L] wf [dict get $size wf] \
                nf [dict get $size nf] d $drain g [dict get $info g] s $source \
                b [dict get $info b] role [dict get $info role] device $name]
        }
    }
    return $devices
}

# The sized subcircuit, one instance a drawn device, fingers as m. Each
# finger's drain and source get the diffusion that the tables assume, 0.29 um
# beyond the gate as the kit's device generator draws it, so that a
# simulation of this netlist sees the junction capacitance of the layout.
# The kit divides its threshold mismatch by sqrt(l*w*mult) and ngspice does
# not pass m into mult, so mult repeats the finger count. Without it every
# finger of an instance shares one draw, and a mismatch run of this netlist
# spreads as if the device were a single finger.
proc ::dsz::output::netlist {path block sizes} {
    set name [dict get $block name]
    set lines [list "* $name, generated by sizer/write.tcl from build/$name/sizes.tcl (make netlist)"]
    lappend lines ".subckt $name [join [dict get $block ports]]"
    foreach unit [units $block $sizes] {
        set finger [dict get $unit wf]
        set area [format %.4g [expr {0.29 * $finger}]]
        set perimeter [format %.4g [expr {2.0 * ($finger + 0.29)}]]
        lappend lines [format "X%s %s %s %s %s sky130_fd_pr__%s_g5v0d10v5 L=%s W=%s nf=1 ad=%s as=%s pd=%s ps=%s mult=%d m=%d" \
            [dict get $unit name] [dict get $unit d] [dict get $unit g] [dict get $unit s] \
            [dict get $unit b] [dict get $unit type] [dict get $unit L] \
            $finger $area $area $perimeter $perimeter [dict get $unit nf] [dict get $unit nf]]
    }
    lappend lines ".ends $name"
    spit $path "[join $lines \n]\n"
}

# The layout writer's device list
proc ::dsz::output::layout_devices {block sizes} {
    return [units $block $sizes]
}

proc ::dsz::output::layout_rows {block sizes} {
    set rows {}
    foreach row [dict get $block rows] {
        set names {}
        foreach name [dict get $row devices] {
            set count [stack_of [dict get $sizes $name]]
            if {$count == 1} {
                lappend names $name
                continue
            }
            for {set unit 1} {$unit <= $count} {incr unit} {
                lappend names ${name}_$unit
            }
        }
        set drawn [dict create type [dict get $row type] devices $names]
        foreach pair [dict get $block centroids] {
            if {[lindex $pair 0] in $names && [lindex $pair 1] in $names} {
                dict set drawn centroid $pair
            }
        }
        foreach statement [dict get $block interdigitated] {
            if {[lsort [dict get $statement devices]] eq [lsort [dict get $row devices]]} {
                dict set drawn interdigitate [dict get $statement devices]
            }
        }
        if {[dict exists $block aspect] && [dict size [dict get $block aspect]]} {
            dict set drawn aspect [dict get $block aspect]
        } else {
            dict set drawn aspect [list target 1 where "[dict get $block file]: no aspect statement, so the default"]
        }
        lappend rows $drawn
    }
    return $rows
}

# trim.txt, which a bench can include: every code with its bits and its
# nominal ratio in comment lines, and the rule as parameters. A block
# without trim gets the header alone.
proc ::dsz::output::trim {path block {study {}}} {
    set lines [list "* trim table of [dict get $block name], written by sizer/write.tcl"]
    if {![llength $study]} {
        lappend lines "* no trim"
        spit $path "[join $lines \n]\n"
        return
    }
    set pins [dict get $study pins]
    set count [dict size [dict get $study codes]]
    set reference [format %.4g [expr {[dict get $study reference] * 1e9}]]
    lappend lines "* each code with its bits from [lindex $pins end] to [lindex $pins 0] and its nominal I_REF- / I_REF+ at [dict get $study measure]"
    dict for {code entry} [dict get $study codes] {
        lappend lines "* code $code bits [dict get $entry bits] ratio [format %.6f [dict get $entry ratio]]"
    }
    lappend lines "* e = 100 (I_REF+ - I_REF-) / $reference nA, measured at code [dict get $study nominal] at 27 C"
    lappend lines "* code = min(max(trim_nominal + round(e / trim_step_pct), 0), [expr {$count - 1}])"
    lappend lines [format ".param trim_step_pct = %.6g trim_nominal = %d" \
        [expr {100.0 * [dict get $study step]}] [dict get $study nominal]]
    spit $path "[join $lines \n]\n"
}
