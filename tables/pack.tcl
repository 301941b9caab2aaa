# gm/ID table packer

namespace eval ::dsz::pack {
    variable library sky130A/libs.tech/combined/sky130.lib.spice
    variable corners {
        tt      {tt 27}
        ss_cold {ss -40}
        ss_hot  {ss 125}
        ff_cold {ff -40}
        ff_hot  {ff 125}
        sf      {sf 27}
        fs      {fs 27}
    }
    variable stackColumns {id_w gm_id gmb_id gm_gds vth vdsat cgg_w cgd_w cdd_w}
    variable stackUnits {A/um 1/V 1/V 1 V V F/um F/um F/um}
    variable fingerColumns [concat $stackColumns gsub_w]
    variable fingerUnits [concat $stackUnits S/um]
    variable noiseColumns {sid_th_w sid_fl_w}
    variable noiseUnits {A2/Hz/um A2/Hz/um}
    variable quantities {gm gds gmbs id vth vdsat cgg cgd cdd cgdo cgso capbd}
}

# Grid of the tables, which must match the loops of tables/sweep.sp
proc ::dsz::pack::grid {tiny} {
    if {$tiny} {
        set step 300
        set grid [dict create vds {0.2 1.2 3.0} vsb {0 0.8} l {1 2} wf {1 10} k {2 4} kwf {1}]
    } else {
        set step 25
        set grid [dict create \
            vds {0.01 0.05 0.1 0.2 0.4 0.8 1.2 1.65 2.4 3.0} \
            vsb {0 0.4 0.8 1.2 1.65 2.2 2.8} \
            l {0.5 0.75 1 1.5 2 4 8 20} wf {1 2 4 10} k {2 4 8} kwf {1 2}]
    }
    set vgs {}
    for {set millivolts 0} {$millivolts <= 3300} {incr millivolts $step} {
        lappend vgs [expr {$millivolts / 1000.0}]
    }
    set noise {}
    for {set row 4} {$row < [llength $vgs]} {incr row 4} {
        lappend noise [lindex $vgs $row]
    }
    dict set grid vgs $vgs
    dict set grid noise_vgs $noise
    dict set grid noise_vds 1.2
    dict set grid noise_vsb 0
    dict set grid frequency 1000
    dict set grid unit_l 20
    dict set grid substep 0.005
    return $grid
}

# Refuse an ngspice log that reports a problem, stops early or ran without hsa
proc ::dsz::pack::checkLog {path {marker "sweep finished"}} {
    set chan [open $path r]
    set finished 0
    set behaviour 0
    set lineNumber 0
    while {[gets $chan line] >= 0} {
        incr lineNumber
        if {$line eq "Note: Compatibility modes selected: hs a"} {
            set behaviour 1
            continue
        }
        if {[regexp -nocase {error|warning} $line]} {
            close $chan
            error "$path:$lineNumber: $line"
        }
        if {$line eq $marker} {
            set finished 1
        }
    }
    close $chan
    if {!$behaviour} {
        error "$path: ngspice did not report 'Compatibility modes selected: hs a', so it ran without the kit's hsa behaviour"
    }
    if {!$finished} {
        error "$path: ngspice stopped before the end of its control script"
    }
}

# Path of the kit's model library, after checking the kit and the simulator
proc ::dsz::pack::kitLibrary {library} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $library]
    if {![file readable $path]} {
        error "no model library \$PDK_ROOT/$library"
    }
    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not on PATH"
    }
    return $path
}

# Read the next plot of a binary ngspice raw file, or return {} at its end
proc ::dsz::pack::nextPlot {chan path number} {
    set where "$path: plot $number"
    set fields {}
    set names {}
    set lineNumber 0
    while {1} {
        if {[gets $chan line] < 0} {
            if {$lineNumber == 0} {
                return {}
            }
            error "$where: raw header ends before its Binary: line"
        }
        incr lineNumber
        set here "$where, header line $lineNumber"
        if {[dict exists $fields list] && [llength $names] < [dict get $fields variables]} {
            if {![regexp {^\t(\d+)\t(\S+)\t(\S+)$} $line -> index name type]} {
                error "$here: unparsed variable line '$line'"
            }
            if {$index != [llength $names]} {
                error "$here: variable $index out of order"
            }
            lappend names $name
            continue
        }
        switch -regexp -matchvar match -- $line {
            {^Title: (.*)$} {set key title}
            {^Date: (.*)$} {set key date}
            {^Command: (.*)$} {set key command}
            {^Plotname: (.*)$} {set key plotname}
            {^Flags: (.*)$} {set key flags}
            {^No\. Variables: (\d+)$} {set key variables}
            {^No\. Points: (\d+)$} {set key points}
            {^Variables:$} {set key list}
            {^Binary:$} {set key binary}
            default {
                error "$here: unparsed line '$line'"
            }
        }
        if {[dict exists $fields $key]} {
            error "$here: repeated line '$line'"
        }
        dict set fields $key [lindex $match 1]
        if {$key eq "list" && ![dict exists $fields variables]} {
            error "$here: Variables: comes before No. Variables:"
        }
        if {$key eq "binary"} {
            break
        }
    }

    # check the header is whole
    foreach key {title date command plotname flags variables points list} {
        if {![dict exists $fields $key]} {
            error "$where: raw header has no $key line"
        }
    }
    if {[llength $names] != [dict get $fields variables]} {
        error "$where: raw header lists [llength $names] of [dict get $fields variables] variables"
    }
    if {[dict get $fields flags] ne "real"} {
        error "$where: flags '[dict get $fields flags]', expected real"
    }

    # read the points
    set count [expr {[dict get $fields variables] * [dict get $fields points]}]
    set bytes [read $chan [expr {8 * $count}]]
    if {[string length $bytes] != 8 * $count} {
        error "$path: truncated, plot $number needs [expr {8 * $count}] bytes of data and has [string length $bytes]"
    }
    binary scan $bytes q* values

    # index the variables by name
    set index {}
    set position 0
    foreach name $names {
        regexp {^[iv]\((@.*)\)$} $name -> name
        if {[dict exists $index $name]} {
            error "$where: variable $name appears twice"
        }
        dict set index $name $position
        incr position
    }
    return [dict create plotname [dict get $fields plotname] \
        variables [dict get $fields variables] points [dict get $fields points] \
        index $index values $values]
}

# Return the data column of one variable
proc ::dsz::pack::vector {plot name where} {
    if {![dict exists $plot index $name]} {
        error "$where: no vector $name"
    }
    set position [dict get $plot index $name]
    set stride [dict get $plot variables]
    set values [dict get $plot values]
    set result {}
    for {set point 0} {$point < [dict get $plot points]} {incr point} {
        lappend result [lindex $values [expr {$point * $stride + $position}]]
    }
    return $result
}

# Name the vector that holds a NaN or infinity, once a computation has failed
proc ::dsz::pack::explain {ops where message} {
    set unitNumber 0
    foreach op $ops {
        incr unitNumber
        dict for {quantity values} $op {
            set bad [lsearch -glob $values {*[NI]*}]
            if {$bad >= 0} {
                return "$where: unit $unitNumber $quantity is [lindex $values $bad] at point $bad"
            }
        }
    }
    return $message
}

# Return the position of a value on an axis, within a small tolerance
proc ::dsz::pack::axisIndex {axis value where} {
    set position 0
    foreach grid $axis {
        if {abs($grid - $value) <= 1e-6} {
            return $position
        }
        incr position
    }
    error "$where: value $value is not on the axis ($axis)"
}

proc ::dsz::pack::instance {length width} {
    return "xl[string map {. p} $length]w$width"
}

proc ::dsz::pack::twin {length width} {
    return "xt[string map {. p} $length]w$width"
}

proc ::dsz::pack::unit {count width number} {
    return "xk${count}w${width}u$number"
}

proc ::dsz::pack::deviceVector {device inst quantity} {
    return "@m.$inst.xf.msky130_fd_pr__$device\[$quantity\]"
}

# Pick out the twelve operating-point vectors of one instance
proc ::dsz::pack::operatingPoint {plot device inst where} {
    variable quantities
    set result {}
    foreach quantity $quantities {
        dict set result $quantity [vector $plot [deviceVector $device $inst $quantity] $where]
    }
    return $result
}

# Add the substrate currents of a single finger and of its twin
proc ::dsz::pack::substrate {op plot device length width where} {
    dict set op isub [vector $plot [deviceVector $device [instance $length $width] isub] $where]
    dict set op twin_isub [vector $plot [deviceVector $device [twin $length $width] isub] $where]
    return $op
}

# Turn a list of doubles into float32, refusing values that are not finite
proc ::dsz::pack::float32 {values where} {
    if {[catch {
        expr {max([tcl::mathfunc::max {*}$values], -[tcl::mathfunc::min {*}$values])}
    } largest] || $largest > 3.0e38} {
        set row 0
        foreach value $values {
            if {[string match {*[NI]*} $value] || abs($value) > 3.0e38} {
                break
            }
            incr row
        }
        error "$where: row $row holds $value, which float32 cannot store"
    }
    return [binary format r* $values]
}

# Columns of one finger over one VGS sweep. Cgg/W and Cgd/W include the gate
# overlaps and Cdd/W the drain junction, so each is the whole capacitance it names.
# The substrate conductance is the difference to the twin over the drain step.
proc ::dsz::pack::fingerColumns {op width step where} {
    foreach gm [dict get $op gm] gds [dict get $op gds] gmbs [dict get $op gmbs] \
            id [dict get $op id] vth [dict get $op vth] vdsat [dict get $op vdsat] \
            cgg [dict get $op cgg] cgd [dict get $op cgd] cdd [dict get $op cdd] \
            cgdo [dict get $op cgdo] cgso [dict get $op cgso] capbd [dict get $op capbd] \
            isub [dict get $op isub] twinIsub [dict get $op twin_isub] {
        set id [expr {abs($id)}]
        if {$id <= 0.0 || $gds <= 0.0} {
            error "$where: drain current $id A or gds $gds S is not positive"
        }
        lappend row(id_w) [expr {$id / $width}]
        lappend row(gm_id) [expr {$gm / $id}]
        lappend row(gmb_id) [expr {$gmbs / $id}]
        lappend row(gm_gds) [expr {$gm / $gds}]
        lappend row(vth) [expr {abs($vth)}]
        lappend row(vdsat) [expr {abs($vdsat)}]
        lappend row(cgg_w) [expr {($cgg + $cgdo + $cgso) / $width}]
        lappend row(cgd_w) [expr {(abs($cgd) + $cgdo) / $width}]
        lappend row(cdd_w) [expr {($cdd + $capbd) / $width}]
        lappend row(gsub_w) [expr {(abs($twinIsub) - abs($isub)) / $step / $width}]
    }
    variable fingerColumns
    set block {}
    foreach column $fingerColumns {
        append block [float32 $row($column) "$where, $column"]
    }
    return $block
}

# Columns of one stack over one VGS sweep, units listed from the source up
proc ::dsz::pack::stackColumns {ops width where} {
    set points [llength [dict get [lindex $ops 0] gm]]
    set top [lindex $ops end]
    set bottom [lindex $ops 0]
    for {set point 0} {$point < $points} {incr point} {

        # chain the units: every internal node voltage is affine in the stack current
        set slope 0.0
        set gateTerm 0.0
        set bulkTerm 0.0
        set gateCap 0.0
        foreach op $ops {
            set gm [lindex [dict get $op gm] $point]
            set gds [lindex [dict get $op gds] $point]
            set gmbs [lindex [dict get $op gmbs] $point]
            if {$gds <= 0.0} {
                error "$where: unit gds $gds S is not positive at point $point"
            }
            set gain [expr {1.0 + ($gm + $gmbs) / $gds}]
            set slope [expr {$slope * $gain + 1.0 / $gds}]
            set gateTerm [expr {$gateTerm * $gain - $gm / $gds}]
            set bulkTerm [expr {$bulkTerm * $gain - $gmbs / $gds}]
            set gateCap [expr {$gateCap + [lindex [dict get $op cgg] $point] \
                + [lindex [dict get $op cgdo] $point] + [lindex [dict get $op cgso] $point]}]
        }
        set gds [expr {1.0 / $slope}]
        set gm [expr {-$gateTerm / $slope}]
        set gmbs [expr {-$bulkTerm / $slope}]

        # terminal quantities
        set id [expr {abs([lindex [dict get $top id] $point])}]
        if {$id <= 0.0 || $gds <= 0.0} {
            error "$where: stack current $id A or gds $gds S is not positive at point $point"
        }
        set cgd [lindex [dict get $top cgd] $point]
        set cgdo [lindex [dict get $top cgdo] $point]
        set cdd [lindex [dict get $top cdd] $point]
        set capbd [lindex [dict get $top capbd] $point]
        lappend row(id_w) [expr {$id / $width}]
        lappend row(gm_id) [expr {$gm / $id}]
        lappend row(gmb_id) [expr {$gmbs / $id}]
        lappend row(gm_gds) [expr {$gm / $gds}]
        lappend row(vth) [expr {abs([lindex [dict get $bottom vth] $point])}]
        lappend row(vdsat) [expr {abs([lindex [dict get $bottom vdsat] $point])}]
        lappend row(cgg_w) [expr {$gateCap / $width}]
        lappend row(cgd_w) [expr {(abs($cgd) + $cgdo) / $width}]
        lappend row(cdd_w) [expr {($cdd + $capbd) / $width}]
    }
    variable stackColumns
    set block {}
    foreach column $stackColumns {
        append block [float32 $row($column) "$where, $column"]
    }
    return $block
}

# Write one table: header lines, then the blocks in l wf vsb vds order
proc ::dsz::pack::writeTable {path meta axes columns units blocks} {
    set count [llength $columns]
    set size [expr {4 * $count}]
    foreach name {vgs vds vsb l wf} {
        set size [expr {$size * [llength [dict get $axes $name values]]}]
    }
    set header [list "dsz-table 1"]
    foreach key {device corner section temp kind deck library} {
        lappend header "$key [dict get $meta $key]"
    }
    foreach key {unit_l frequency} {
        if {[dict exists $meta $key]} {
            lappend header "$key [dict get $meta $key]"
        }
    }
    foreach name {vgs vds vsb l wf} {
        set values [dict get $axes $name values]
        lappend header "axis $name [dict get $axes $name unit] [llength $values] [join $values]"
    }
    lappend header "columns $count [join $columns]"
    lappend header "units $count [join $units]"
    lappend header "layout l wf vsb vds column vgs"
    lappend header "body float32le $size"
    lappend header "end"

    set body {}
    foreach l [dict get $axes l values] {
        foreach wf [dict get $axes wf values] {
            foreach vsb [dict get $axes vsb values] {
                foreach vds [dict get $axes vds values] {
                    set key [list $l $wf $vsb $vds]
                    if {![dict exists $blocks $key]} {
                        error "$path: no data for L $l WF $wf VSB $vsb VDS $vds"
                    }
                    append body [dict get $blocks $key]
                }
            }
        }
    }
    if {[string length $body] != $size} {
        error "$path: body holds [string length $body] bytes, the axes need $size"
    }

    set chan [open $path wb]
    puts -nonewline $chan "[join $header \n]\n"
    puts -nonewline $chan $body
    close $chan
}

# Pack the VGS sweeps into the finger and stack tables
proc ::dsz::pack::sweeps {raw grid device meta fingerPath stackPath} {
    variable fingerColumns
    variable fingerUnits
    variable stackColumns
    variable stackUnits
    set step [dict get $grid substep]
    set vgsAxis [dict get $grid vgs]
    set vdsAxis [dict get $grid vds]
    set vsbAxis [dict get $grid vsb]
    set fingerBlocks {}
    set stackBlocks {}
    set seen {}
    set chan [open $raw rb]
    set number 0
    while {[set plot [nextPlot $chan $raw [incr number]]] ne {}} {
        set where "$raw: plot $number"
        if {[dict get $plot plotname] ne "DC transfer characteristic"} {
            error "$where: plot '[dict get $plot plotname]' is not a DC sweep"
        }

        # place the sweep on the grid
        set sweep [vector $plot v(v-sweep) $where]
        if {[llength $sweep] != [llength $vgsAxis]} {
            error "$where: [llength $sweep] VGS points, the grid has [llength $vgsAxis]"
        }
        foreach value $sweep expected $vgsAxis {
            if {abs($value - $expected) > 1e-6} {
                error "$where: VGS $value where the grid has $expected"
            }
        }
        set vds [lsort -unique -real [vector $plot v(ds) $where]]
        set vsb [lsort -unique -real [vector $plot v(sb) $where]]
        if {[llength $vds] != 1 || [llength $vsb] != 1} {
            error "$where: VDS or VSB moves during the sweep"
        }
        set vds [lindex $vdsAxis [axisIndex $vdsAxis $vds "$where, VDS"]]
        set vsb [lindex $vsbAxis [axisIndex $vsbAxis $vsb "$where, VSB"]]
        if {[dict exists $seen [list $vsb $vds]]} {
            error "$where: second sweep at VSB $vsb VDS $vds"
        }
        dict set seen [list $vsb $vds] 1

        # twins' drain step
        foreach main [vector $plot v(ds) $where] stepped [vector $plot v(dst) $where] {
            if {abs($stepped - $main - $step) > 1e-9} {
                error "$where: twin drain at $stepped V and main drain at $main V are not $step V apart"
            }
        }

        # fingers
        foreach l [dict get $grid l] {
            foreach wf [dict get $grid wf] {
                set inst [instance $l $wf]
                set op [operatingPoint $plot $device $inst $where]
                set op [substrate $op $plot $device $l $wf $where]
                if {[catch {fingerColumns $op $wf $step "$where, $inst"} block]} {
                    error [explain [list $op] "$where, $inst" $block]
                }
                dict set fingerBlocks [list $l $wf $vsb $vds] $block
            }
        }

        # stacks
        foreach count [dict get $grid k] {
            foreach wf [dict get $grid kwf] {
                set ops {}
                for {set position 1} {$position <= $count} {incr position} {
                    lappend ops [operatingPoint $plot $device [unit $count $wf $position] $where]
                }
                set label "$where, stack k $count WF $wf"
                if {[catch {stackColumns $ops $wf $label} block]} {
                    error [explain $ops $label $block]
                }
                dict set stackBlocks [list $count $wf $vsb $vds] $block
            }
        }
        puts -nonewline "."
        flush stdout
    }
    close $chan
    puts ""
    set expected [expr {[llength $vdsAxis] * [llength $vsbAxis]}]
    if {[dict size $seen] != $expected} {
        error "$raw: [dict size $seen] sweeps, the grid needs $expected"
    }

    # write both tables
    set axes [dict create \
        vgs [dict create unit V values $vgsAxis] \
        vds [dict create unit V values $vdsAxis] \
        vsb [dict create unit V values $vsbAxis] \
        l [dict create unit um values [dict get $grid l]] \
        wf [dict create unit um values [dict get $grid wf]]]
    writeTable $fingerPath [dict merge $meta {kind finger}] $axes \
        $fingerColumns $fingerUnits $fingerBlocks
    dict set axes l [dict create unit count values [dict get $grid k]]
    dict set axes wf values [dict get $grid kwf]
    writeTable $stackPath [dict merge $meta [list kind stack unit_l [dict get $grid unit_l]]] \
        $axes $stackColumns $stackUnits $stackBlocks
}

# One noise contribution of one instance, in V/sqrt(Hz)
proc ::dsz::pack::noiseDensity {plot device inst source where} {
    set name "onoise.m.$inst.xf.msky130_fd_pr__$device.$source"
    set density [vector $plot $name $where]
    if {[string match {*[NI]*} $density]} {
        error "$where: $name is $density"
    }
    return $density
}

# Pack the noise runs into the finger and stack noise tables
proc ::dsz::pack::noise {raw grid device meta fingerPath stackPath} {
    variable noiseColumns
    variable noiseUnits
    set vgsAxis [dict get $grid noise_vgs]
    set rows {}
    set chan [open $raw rb]
    set number 0
    while {[set plot [nextPlot $chan $raw [incr number]]] ne {}} {
        set where "$raw: plot $number"
        if {[dict get $plot plotname] ne "Noise Spectral Density Curves"} {
            error "$where: plot '[dict get $plot plotname]' is not a noise run"
        }
        if {[dict get $plot points] != 1} {
            error "$where: [dict get $plot points] frequencies, expected 1"
        }
        set frequency [vector $plot frequency $where]
        if {abs($frequency - [dict get $grid frequency]) > 1e-6} {
            error "$where: noise at $frequency Hz, expected [dict get $grid frequency] Hz"
        }
        set vgs [vector $plot vgs_bias $where]
        set row [axisIndex $vgsAxis $vgs "$where, VGS"]
        if {[dict exists $rows $row]} {
            error "$where: second noise run at VGS $vgs"
        }

        # densities are V/sqrt(Hz) across the 1 ohm sense, so squares are A^2/Hz
        set values {}
        foreach l [dict get $grid l] {
            foreach wf [dict get $grid wf] {
                set inst [instance $l $wf]
                foreach source {id 1overf} {
                    set density [noiseDensity $plot $device $inst $source $where]
                    dict set values [list finger $l $wf $source] [expr {$density * $density / $wf}]
                }
            }
        }
        foreach count [dict get $grid k] {
            foreach wf [dict get $grid kwf] {
                foreach source {id 1overf} {
                    set sum 0.0
                    for {set position 1} {$position <= $count} {incr position} {
                        set density [noiseDensity $plot $device [unit $count $wf $position] $source $where]
                        set sum [expr {$sum + $density * $density}]
                    }
                    dict set values [list stack $count $wf $source] [expr {$sum / $wf}]
                }
            }
        }
        dict set rows $row $values
    }
    close $chan
    if {[dict size $rows] != [llength $vgsAxis]} {
        error "$raw: [dict size $rows] noise runs, the grid needs [llength $vgsAxis]"
    }

    # one block for each finger or stack, at the single VDS and VSB
    set vds [dict get $grid noise_vds]
    set vsb [dict get $grid noise_vsb]
    set fingerBlocks {}
    set stackBlocks {}
    foreach {kind lengths widths} [list finger [dict get $grid l] [dict get $grid wf] \
            stack [dict get $grid k] [dict get $grid kwf]] {
        foreach l $lengths {
            foreach wf $widths {
                set block {}
                foreach source {id 1overf} {
                    set column {}
                    for {set position 0} {$position < [llength $vgsAxis]} {incr position} {
                        lappend column [dict get $rows $position [list $kind $l $wf $source]]
                    }
                    append block [float32 $column "$raw, $kind L $l WF $wf $source"]
                }
                dict set ${kind}Blocks [list $l $wf $vsb $vds] $block
            }
        }
    }

    set axes [dict create \
        vgs [dict create unit V values $vgsAxis] \
        vds [dict create unit V values [list $vds]] \
        vsb [dict create unit V values [list $vsb]] \
        l [dict create unit um values [dict get $grid l]] \
        wf [dict create unit um values [dict get $grid wf]]]
    set noiseMeta [dict merge $meta [list kind noise frequency [dict get $grid frequency]]]
    writeTable $fingerPath $noiseMeta $axes $noiseColumns $noiseUnits $fingerBlocks
    dict set axes l [dict create unit count values [dict get $grid k]]
    dict set axes wf values [dict get $grid kwf]
    writeTable $stackPath [dict merge $noiseMeta [list kind stack_noise unit_l [dict get $grid unit_l]]] \
        $axes $noiseColumns $noiseUnits $stackBlocks
}
