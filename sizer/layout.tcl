# Magic layout script writer

namespace eval ::dsz::layout {
    namespace export write run

    variable generator [dict create \
        nfet sky130::sky130_fd_pr__nfet_g5v0d10v5 \
        pfet sky130::sky130_fd_pr__pfet_g5v0d10v5]
    variable diffusionLayer [dict create nfet mvndiff pfet mvpdiff]
    variable tapLayers [dict create \
        nfet {diffusion mvpsd contact mvpsc} \
        pfet {diffusion mvnsd contact mvnsc}]

    # Kit generator geometry, nm
    variable lengthMinimum 500
    variable widthMinimum 420
    variable fingerExtra 290
    variable contactInset 145
    variable stripHalfWidth 115
    variable gateContactOffset [dict create nfet 275 pfet 320]
    variable gatePadHalfHeight 115

    # The generator places an instance by its bounding box, which for the pfet
    # includes the n-well it paints 0.18 um around the diffusion and gate poly.
    variable bboxMargin [dict create \
        nfet {side 0 bottom 130 top 165} \
        pfet {side 180 bottom 310 top 180}]

    # Wiring, nm
    variable via1Half 130
    variable via2Half 140
    variable metal1PadHalf 230
    variable metal2Half 240
    variable metal3Half 170
    variable gateViaRise 215
    variable sourceBarDrop 450
    variable slotPitch 800
    variable trackPitch 700
    variable trackMargin 300
    variable trackMinimumLength 2000
    variable cellMinimumWidth 3680
    variable cellGap 800
    variable columnOffset 1240

    # Side columns are metal2 as wide as a via2 pad, 0.16 um apart. Their vias
    # sit on tracks, which never share a height, so no two metal3 pads of
    # neighbouring columns face each other.
    variable columnPitch 640
    variable barSpace 170
    variable riserOffset 500

    # Rows without max_width are tried at this many fold limits, evenly spaced
    # from the widest device to the longest row, and the smallest cell is kept.
    variable foldTrials 9

    # Trial widths split a device or fold a group into at most this many rows
    variable partLimit 16

    # A cell with an aspect target takes the smallest placement whose width
    # over height lies within this factor of the target.
    variable aspectFactor 2.0

    # A via pad standing proud of its bar leaves a metal1 notch under 0.14 um
    # beside the next source strip, so bars are exactly as tall as the pads.
    variable barHalf 230

    # Guard rings and spacing, nm
    variable ringWidth 410
    variable ringContactInset 120
    variable ringMetalInset 40
    variable ringGap 600
    variable wellMargin 500

    # Magic's GDS output grows the thick-oxide marker 0.215 um beyond the tap
    # of a substrate ring, so the cell's box reaches that far
    variable markerMargin 215
    variable rowGap 400
    variable groupGap 3500

    # Magic's latch-up rules (LU.2, LU.3) want every diffusion within 15 um of
    # a tap of the other type, so rings of tall groups get tap bars across.
    variable tapReach 14000

    # Helpers at the head of every written script
    variable prelude {
proc rect {layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via1 {x y} {
    foreach {layer half} {m1 @M1@ m2 @M2@ via1 @V1@} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc via2 {x y} {
    foreach {layer half} {m2 @M2@ m3 @M3@ via2 @V2@} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Compare a generated device with the writer's own geometry
proc check_device {instance layer expected_bbox expected_diffusion} {
    select cell $instance
    set bbox {}
    foreach value [box values] {
        lappend bbox [magic::i2u $value]
    }
    set search {}
    foreach value $expected_diffusion offset {-0.1 -0.1 0.1 0.1} {
        lappend search [expr {$value + $offset}]um
    }
    select clear
    box values {*}$search
    select area $layer
    set diffusion {}
    foreach value [select bbox] {
        lappend diffusion [magic::i2u $value]
    }
    select clear
    foreach name {bbox diffusion} expected [list $expected_bbox $expected_diffusion] {
        set actual [set $name]
        if {[llength $actual] != 4} {
            error "$instance: no $name found"
        }
        foreach a $actual e $expected {
            if {abs($a - $e) > 0.001} {
                error "$instance: $name is $actual, expected $expected"
            }
        }
    }
}
}
}

# Write the Magic script for one cell
proc ::dsz::layout::write {path cell ports devices rows} {
    set plan [Plan $cell $ports $devices $rows]
    set text [Script $plan]

    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $plan
}

# Run Magic on a written script from the project root
proc ::dsz::layout::run {script cell {root .}} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        Fail "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        Fail "no Magic startup file at $rcfile"
    }
    if {[auto_execok magic] eq ""} {
        Fail "magic is not on PATH"
    }
    if {![file readable $script]} {
        Fail "no layout script at $script"
    }
    set script [file normalize $script]
    set here [pwd]
    cd $root
    try {
        set outputs [list build/gds/$cell.gds build/lef/$cell.lef]
        file delete -force {*}$outputs
        set start [clock milliseconds]
        set failed [catch {
            exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile $script \
                << {} 2>@1
        } log]
        set elapsed [expr {[clock milliseconds] - $start}]
        if {$failed} {
            Fail "magic failed on $script\n[join [lrange [split $log \n] end-25 end] \n]"
        }
        foreach output $outputs {
            if {![file exists $output] || [file size $output] == 0} {
                Fail "magic wrote no $output from $script"
            }
        }
    } finally {
        cd $here
    }
    return $elapsed
}

proc ::dsz::layout::Fail {message} {
    return -code error -errorcode {DSZ LAYOUT} "layout: $message"
}

proc ::dsz::layout::Nanometres {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        Fail "$what must be a positive number of um, got \"$value\""
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 0.01 || $nm % 10 != 0} {
        Fail "$what of $value um is not on the 10 nm grid"
    }
    return $nm
}

proc ::dsz::layout::Um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc ::dsz::layout::Identifier {name what} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        Fail "$what \"$name\" is not a plain identifier"
    }
}

# Check devices, rows and ports
proc ::dsz::layout::Inputs {cell ports devices rows} {
    variable lengthMinimum
    variable widthMinimum

    Identifier $cell "cell name"
    if {[llength $ports] == 0} {
        Fail "cell $cell has no ports"
    }
    foreach port $ports {
        Identifier $port "port name"
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        Fail "port list \"$ports\" names a port twice"
    }
    if {"vss" ni $ports} {
        Fail "vss must be a port, because it is the substrate"
    }

    # Read devices
    set table [dict create]
    set index 0
    foreach device $devices {
        if {[catch {dict size $device}]} {
            Fail "device entry $index is not a dictionary: $device"
        }
        foreach key {name type L wf nf d g s b} {
            if {![dict exists $device $key]} {
                Fail "device entry $index has no key $key"
            }
        }
        set name [dict get $device name]
        Identifier $name "device name"
        if {[dict exists $table $name]} {
            Fail "device $name is given twice"
        }
        set type [dict get $device type]
        if {$type ni {nfet pfet}} {
            Fail "device $name has unknown type \"$type\" (nfet or pfet)"
        }
        set length [Nanometres [dict get $device L] "L of $name"]
        set width [Nanometres [dict get $device wf] "wf of $name"]
        if {$length < $lengthMinimum} {
            Fail "L of $name is [Um $length] um, under the kit minimum of [Um $lengthMinimum] um"
        }
        if {$width < $widthMinimum} {
            Fail "wf of $name is [Um $width] um, under the kit minimum of [Um $widthMinimum] um"
        }
        set fingers [dict get $device nf]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            Fail "nf of $name must be a whole number of at least 1, got \"$fingers\""
        }
        set parent $name
        if {[dict exists $device device]} {
            set parent [dict get $device device]
            Identifier $parent "device of $name"
        }
        set entry [dict create name $name type $type length $length width $width fingers $fingers parent $parent]
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            Identifier $net "net on $terminal of $name"
            dict set entry $terminal $net
        }
        if {$type eq "nfet" && [dict get $entry b] ne "vss"} {
            Fail "nfet $name has its body on [dict get $entry b], but every nfet body is the substrate vss"
        }
        dict set table $name $entry
        incr index
    }
    if {[dict size $table] == 0} {
        Fail "cell $cell has no devices"
    }

    # Read rows
    set placed [dict create]
    set rowList {}
    set aspect {}
    set index 0
    foreach row $rows {
        if {[catch {dict size $row}]} {
            Fail "row $index is not a dictionary: $row"
        }
        if {[dict exists $row aspect]} {
            set given [Aspect [dict get $row aspect] $index]
            if {[llength $aspect] && $given ne $aspect} {
                Fail "row $index gives aspect [dict get $given target] from [dict get $given where], but an earlier row gives [dict get $aspect target] from [dict get $aspect where]"
            }
            set aspect $given
        }
        foreach key {type devices} {
            if {![dict exists $row $key]} {
                Fail "row $index has no key $key"
            }
        }
        set type [dict get $row type]
        if {$type ni {nfet pfet}} {
            Fail "row $index has unknown type \"$type\" (nfet or pfet)"
        }
        if {[llength [dict get $row devices]] == 0} {
            Fail "row $index has no devices"
        }
        set limit {}
        if {[dict exists $row max_width]} {
            set limit [Nanometres [dict get $row max_width] "max_width of row $index"]
        }
        foreach name [dict get $row devices] {
            if {![dict exists $table $name]} {
                Fail "row $index names unknown device \"$name\""
            }
            if {[dict exists $placed $name]} {
                Fail "device $name is placed in rows [dict get $placed $name] and $index"
            }
            if {[dict get $table $name type] ne $type} {
                Fail "device $name is a [dict get $table $name type] in $type row $index"
            }
            dict set placed $name $index
        }
        set pair {}
        if {[dict exists $row centroid]} {
            set pair [CentroidPair $table $row $index]
        }
        set matched {}
        if {[dict exists $row interdigitate]} {
            if {[llength $pair]} {
                Fail "row $index: a row takes a centroid pair or interdigitated stacks, not both"
            }
            set matched [dict get $row interdigitate]
            if {[catch {llength $matched} count] || $count < 2} {
                Fail "row $index: interdigitate must name at least two devices, got \"$matched\""
            }
        }
        lappend rowList [dict create type $type devices [dict get $row devices] limit $limit pair $pair matched $matched]
        incr index
    }
    dict for {name entry} $table {
        if {![dict exists $placed $name]} {
            Fail "device $name is in no row"
        }
    }

    # Count terminals on every net
    set uses [Uses $table]
    dict for {net terminals} $uses {
        if {[llength $terminals] == 1 && $net ni $ports} {
            Fail "net $net is used only by [lindex $terminals 0] and is not a port"
        }
    }
    foreach port $ports {
        if {![dict exists $uses $port]} {
            Fail "port $port is connected to no device"
        }
    }

    # Split centroid pairs into fingers and matched devices into stacks
    set pairs [NetPairs $table $rowList]
    set expanded {}
    set index 0
    foreach row $rowList {
        dict set row group {}
        dict set row stacks {}
        if {[llength [dict get $row pair]]} {
            set row [Interleave table $row $index]
        }
        if {[llength [dict get $row matched]]} {
            set row [SplitStacks table $row $index [MatchedChains $table $row $index $uses $ports]]
        }
        lappend expanded [dict remove $row pair matched]
        incr index
    }

    return [dict create cell $cell ports $ports devices $table rows $expanded uses [Uses $table] \
        aspect $aspect pairs $pairs]
}

# Terminals on every net
proc ::dsz::layout::Uses {table} {
    set uses [dict create]
    dict for {name entry} $table {
        foreach terminal {d g s b} {
            dict lappend uses [dict get $entry $terminal] $name.$terminal
        }
    }
    return $uses
}

# Pair the nets that the two devices of each centroid pair take on the same
# terminal, so that the router can mirror them
proc ::dsz::layout::NetPairs {table rowList} {
    set pairs [dict create]
    foreach row $rowList {
        if {![llength [dict get $row pair]]} {
            continue
        }
        lassign [dict get $row pair] first second
        foreach terminal {d g s} {
            set a [dict get $table $first $terminal]
            set b [dict get $table $second $terminal]
            if {$a eq $b} {
                continue
            }
            foreach {net partner} [list $a $b $b $a] {
                if {[dict exists $pairs $net] && [dict get $pairs $net] ne $partner} {
                    Fail "net $net is matched to both [dict get $pairs $net] and $partner by the centroid pairs"
                }
                dict set pairs $net $partner
            }
        }
    }
    return $pairs
}

# Check a row's aspect target, width over height, and where it was given
proc ::dsz::layout::Aspect {value index} {
    if {[catch {dict size $value}] || ![dict exists $value target]} {
        Fail "row $index: aspect must be a dictionary with a target, got \"$value\""
    }
    set target [dict get $value target]
    if {![string is double -strict $target] || !($target > 0 && $target < Inf)} {
        Fail "row $index: aspect target must be a positive number, got \"$target\""
    }
    set where "row $index"
    if {[dict exists $value where]} {
        set where [dict get $value where]
    }
    return [dict create target $target where $where]
}

# Check the two devices of a row's common-centroid group
proc ::dsz::layout::CentroidPair {table row index} {
    set pair [dict get $row centroid]
    if {[catch {llength $pair} count] || $count != 2} {
        Fail "row $index: centroid must name two devices, got \"$pair\""
    }
    lassign $pair first second
    if {$first eq $second} {
        Fail "row $index: centroid names $first twice"
    }
    foreach name $pair {
        if {![dict exists $table $name]} {
            Fail "row $index: centroid names unknown device \"$name\""
        }
        if {$name ni [dict get $row devices]} {
            Fail "row $index: centroid device $name is not in the row"
        }
    }
    foreach key {fingers length width} what {nf L wf} {
        set values [lmap name $pair {dict get $table $name $key}]
        if {$key ne "fingers"} {
            set values [lmap value $values {Um $value}]
        }
        if {[lindex $values 0] != [lindex $values 1]} {
            Fail "row $index: centroid devices $first and $second have $what [join $values { and }], which must be equal"
        }
    }
    set fingers [dict get $table $first fingers]
    if {$fingers % 2} {
        Fail "row $index: centroid devices $first and $second have an odd nf of $fingers, which must be even"
    }
    return $pair
}

# Replace a centroid pair by single fingers in ABBA order between two dummies
proc ::dsz::layout::Interleave {tableName row index} {
    upvar 1 $tableName table
    lassign [dict get $row pair] first second
    set firstEntry [dict get $table $first]
    set supply [dict get $firstEntry b]
    set count [dict get $firstEntry fingers]

    # Make the fingers and the dummy template
    set fingers [dict create]
    for {set finger 1} {$finger <= $count} {incr finger} {
        dict set fingers ${first}_f$finger $firstEntry
        dict set fingers ${second}_f$finger [dict get $table $second]
    }
    set dummy [dict merge $firstEntry [dict create d $supply g $supply s $supply fingers 1]]
    dict set fingers ${first}_dummyL $dummy
    dict set fingers ${first}_dummyR $dummy
    set group [PairRow $first $second 1 $count {}]

    # Swap the pair for its fingers
    dict for {name entry} $fingers {
        if {[dict exists $table $name]} {
            Fail "row $index: centroid finger $name has the name of a device"
        }
    }
    dict for {name entry} $fingers {
        dict set table $name [dict merge $entry [dict create name $name fingers 1]]
    }
    dict unset table $first
    dict unset table $second

    set devices {}
    foreach name [dict get $row devices] {
        if {$name ni [list $first $second]} {
            lappend devices $name
        } elseif {[lindex $group 0] ni $devices} {
            lappend devices {*}$group
        }
    }
    return [dict merge $row [dict create devices $devices group $group \
        centroid [dict create first $first second $second fingers $count dummy $dummy]]]
}

# One row of a centroid pair: fingers from the given number on, in pairs of
# alternating order, which gives a palindrome for every even count
proc ::dsz::layout::PairRow {first second start count suffix} {
    set cells [list ${first}_dummyL$suffix]
    for {set finger $start} {$finger < $start + $count} {incr finger} {
        if {($finger - $start) % 2 == 0} {
            lappend cells ${first}_f$finger ${second}_f$finger
        } else {
            lappend cells ${second}_f$finger ${first}_f$finger
        }
    }
    lappend cells ${first}_dummyR$suffix
    return $cells
}

# Check the series units of every device of an interdigitated row
proc ::dsz::layout::MatchedChains {table row index uses ports} {
    set names [dict get $row matched]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        Fail "row $index: interdigitate names a device twice in \"$names\""
    }

    # Collect each device's units in row order
    set chains [dict create]
    foreach name [dict get $row devices] {
        set parent [dict get $table $name parent]
        if {$parent ni $names} {
            Fail "row $index: device $parent is in the row but not interdigitated"
        }
        dict lappend chains $parent $name
    }
    foreach name $names {
        if {[dict exists $chains $name]} {
            continue
        }
        dict for {other entry} $table {
            if {[dict get $entry parent] eq $name} {
                Fail "row $index: interdigitated device $name is not in the row"
            }
        }
        Fail "row $index: interdigitate names unknown device \"$name\""
    }

    # Every unit must match the first device's, and each chain must run in series
    set first [lindex $names 0]
    set reference [dict get $table [lindex [dict get $chains $first] 0]]
    foreach name $names {
        set chain [dict get $chains $name]
        foreach key {length width} what {L wf} {
            foreach unit $chain {
                set values [list [dict get $reference $key] [dict get $table $unit $key]]
                if {[lindex $values 0] != [lindex $values 1]} {
                    Fail "row $index: interdigitated devices $first and $name have $what [join [lmap value $values {Um $value}] { and }], which must be equal"
                }
            }
        }
        set counts [list [llength [dict get $chains $first]] [llength $chain]]
        if {[lindex $counts 0] != [lindex $counts 1]} {
            Fail "row $index: interdigitated devices $first and $name have [join $counts { and }] units in series, which must be equal"
        }
        foreach upper [lrange $chain 0 end-1] lower [lrange $chain 1 end] {
            set fingers [list [dict get $table $upper fingers] [dict get $table $lower fingers]]
            if {[lindex $fingers 0] != [lindex $fingers 1]} {
                Fail "row $index: units $upper and $lower of $name have nf [join $fingers { and }], which must be equal"
            }
            set net [dict get $table $upper s]
            if {$net ne [dict get $table $lower d] || $net in $ports || [llength [dict get $uses $net]] != 2} {
                Fail "row $index: units $upper and $lower of $name are not joined in series by a net of their own"
            }
        }
    }
    return [lmap name $names {list $name [dict get $chains $name]}]
}

# Replace the units of an interdigitated row by single-finger cells, one
# series stack for each finger of a unit
proc ::dsz::layout::SplitStacks {tableName row index chains} {
    upvar 1 $tableName table

    set cells [dict create]
    set stacks {}
    foreach item $chains {
        lassign $item name chain
        set count [dict get $table [lindex $chain 0] fingers]
        for {set stack 1} {$stack <= $count} {incr stack} {
            set members {}
            foreach unit $chain {
                set cell ${unit}_f$stack
                dict set cells $cell [dict merge [dict get $table $unit] [dict create name $cell fingers 1]]
                lappend members $cell
            }
            lappend stacks [list $name $members]
        }
    }
    dict for {cell entry} $cells {
        if {[dict exists $table $cell]} {
            Fail "row $index: stack cell $cell has the name of a device"
        }
    }
    foreach item $chains {
        foreach unit [lindex $item 1] {
            dict unset table $unit
        }
    }
    set table [dict merge $table $cells]

    set first [lindex $chains 0 0]
    set template [dict get $cells [lindex $stacks 0 1 0]]
    set supply [dict get $template b]
    dict set template d $supply
    dict set template g $supply
    dict set template s $supply
    dict set template parent $first
    return [dict merge $row [dict create devices [dict keys $cells] stacks $stacks \
        dummy $template source $index]]
}

# Arrange interdigitated stacks as columns, one unit a row with the source
# end at the bottom, in bands of equal width between dummy units. A device
# takes slots in mirror pairs through the group's centre, and the stack that
# an odd count leaves over takes the centre or an innermost pair, the
# devices of fewest stacks first. Spare slots take the outermost pairs.
proc ::dsz::layout::Arrange {tableName rows default} {
    upvar 1 $tableName table
    variable cellGap
    variable gateContactOffset
    variable gateViaRise
    variable sourceBarDrop
    variable metal2Half
    variable trackMargin
    variable trackPitch

    set arranged {}
    foreach row $rows {
        set stacks [dict get $row stacks]
        if {![llength $stacks]} {
            lappend arranged $row
            continue
        }
        set limit [dict get $row limit]
        if {$limit eq ""} {
            set limit $default
        }
        set template [dict get $row dummy]
        set first [dict get $template parent]
        set units [llength [lindex $stacks 0 1]]
        set count [llength $stacks]
        set width [lindex [CellWidths $template] 0]

        # Take the fewest bands that fit. An odd count of stacks needs an odd
        # number of bands and of columns, so that a centre slot exists.
        set fit [expr {max(1, min(($limit + $cellGap) / ($width + $cellGap) - 2, $count))}]
        for {set bands 1} {$bands <= $count} {incr bands} {
            set columns [expr {($count + $bands - 1) / $bands}]
            if {$count % 2} {
                if {$bands % 2 == 0} {
                    continue
                }
                incr columns [expr {1 - $columns % 2}]
            }
            if {$columns <= $fit} {
                break
            }
        }
        set slots [expr {$bands * $columns}]

        # Rank mirror pairs by their distance from the centre, with the band
        # pitch estimated from rows with a channel of a few tracks
        set pitchX [expr {$width + $cellGap}]
        set half [expr {[dict get $template width] / 2}]
        set pitchY [expr {$units * (2 * $half + $sourceBarDrop + 2 * $metal2Half + $gateViaRise \
            + [dict get $gateContactOffset [dict get $template type]] + 2 * $trackMargin + 2 * $trackPitch)}]
        set pairs {}
        set centre {}
        for {set slot 0} {$slot < $slots} {incr slot} {
            set mirror [expr {$slots - 1 - $slot}]
            set dx [expr {($slot % $columns - ($columns - 1) / 2.0) * $pitchX}]
            set dy [expr {($slot / $columns - ($bands - 1) / 2.0) * $pitchY}]
            if {$slot == $mirror} {
                set centre $slot
            } elseif {$slot < $mirror} {
                lappend pairs [list $slot [expr {hypot($dx, $dy)}]]
            }
        }
        set pairs [lmap pair [lsort -real -index 1 [lsort -integer -index 0 $pairs]] {lindex $pair 0}]

        # Count stacks, leaving one over for each odd count
        set order {}
        set tally [dict create]
        foreach item $stacks {
            lassign $item name
            if {![dict exists $tally $name]} {
                lappend order $name
            }
            dict incr tally $name
        }
        set odd {}
        set position 0
        foreach name $order {
            if {[dict get $tally $name] % 2} {
                lappend odd [list $name [dict get $tally $name] $position]
            }
            incr position
        }
        set singles [lmap item [lsort -integer -index 1 [lsort -integer -index 2 $odd]] {lindex $item 0}]
        set spare [expr {$slots - $count}]
        if {$spare % 2} {
            lappend singles ""
        }

        # Centre first, then the innermost pairs for single stacks
        set grid [dict create]
        if {$centre ne ""} {
            dict set grid $centre [lindex $singles 0]
            set singles [lrange $singles 1 end]
        }
        foreach {low high} $singles {
            set slot [lindex $pairs 0]
            set pairs [lrange $pairs 1 end]
            dict set grid $slot $low
            dict set grid [expr {$slots - 1 - $slot}] $high
        }

        # Fill the outermost pairs
        for {set fill 0} {$fill < $spare / 2} {incr fill} {
            set slot [lindex $pairs end]
            set pairs [lrange $pairs 0 end-1]
            dict set grid $slot ""
            dict set grid [expr {$slots - 1 - $slot}] ""
        }

        # Spread the pairs of each device along the rest in grid order
        set total [llength $pairs]
        set given [dict create]
        foreach name $order {
            dict set given $name 0
        }
        set step 0
        foreach slot [lsort -integer $pairs] {
            incr step
            set chosen ""
            foreach name $order {
                set wanted [expr {[dict get $tally $name] / 2}]
                if {[dict get $given $name] >= $wanted} {
                    continue
                }
                set lag [expr {$wanted * $step - [dict get $given $name] * $total}]
                if {$chosen eq "" || $lag > $chosenLag} {
                    set chosen $name
                    set chosenLag $lag
                }
            }
            dict incr given $chosen
            dict set grid $slot $chosen
            dict set grid [expr {$slots - 1 - $slot}] $chosen
        }

        # Give every slot its column of cells, drain end first
        set queue [dict create]
        foreach item $stacks {
            dict lappend queue [lindex $item 0] [lindex $item 1]
        }
        set fills 0
        set columnCells {}
        for {set slot 0} {$slot < $slots} {incr slot} {
            set name [dict get $grid $slot]
            if {$name ne ""} {
                lappend columnCells [lindex [dict get $queue $name] 0]
                dict set queue $name [lrange [dict get $queue $name] 1 end]
                continue
            }
            incr fills
            set cells {}
            for {set unit 1} {$unit <= $units} {incr unit} {
                lappend cells ${first}_fill${fills}_$unit
            }
            lappend columnCells $cells
        }

        # Write the rows of each band, bottom to top
        set line 0
        for {set band 0} {$band < $bands} {incr band} {
            for {set unit [expr {$units - 1}]} {$unit >= 0} {incr unit -1} {
                incr line
                set cells [list ${first}_dummyL$line]
                for {set column 0} {$column < $columns} {incr column} {
                    lappend cells [lindex $columnCells [expr {$band * $columns + $column}] $unit]
                }
                lappend cells ${first}_dummyR$line
                foreach cell $cells {
                    if {[dict exists $table $cell]} {
                        if {[string match ${first}_dummy* $cell] || [string match ${first}_fill* $cell]} {
                            Fail "row [dict get $row source]: dummy $cell has the name of a device"
                        }
                        continue
                    }
                    dict set table $cell [dict merge $template [dict create name $cell]]
                }
                lappend arranged [dict create type [dict get $row type] devices $cells group {} \
                    limit $limit fixed 1 matched [dict get $row source]]
            }
        }
    }
    return $arranged
}

# Drawn widths of a device cell and of its diffusion
proc ::dsz::layout::CellWidths {entry} {
    variable fingerExtra
    variable cellMinimumWidth
    set diffusion [expr {[dict get $entry fingers] * ([dict get $entry length] + $fingerExtra) + $fingerExtra}]
    return [list [expr {max($diffusion, $cellMinimumWidth)}] $diffusion]
}

# Two devices are in series when a net that is no port joins only them
proc ::dsz::layout::Series {first second uses ports} {
    foreach a {d s} {
        foreach b {d s} {
            set net [dict get $first $a]
            if {$net eq [dict get $second $b] && $net ni $ports
                    && [llength [dict get $uses $net]] == 2} {
                return 1
            }
        }
    }
    return 0
}

# Split rows longer than their limit into rows of the same type, in order.
# A device wider than the limit is split into parallel parts of nearly equal
# finger counts, and a centroid group into rows that each keep the pair's
# order between dummies of their own.
proc ::dsz::layout::Fold {tableName rows uses ports default} {
    upvar 1 $tableName table
    variable cellGap

    set folded {}
    foreach row $rows {
        if {[dict exists $row fixed]} {
            lappend folded $row
            continue
        }
        set limit [dict get $row limit]
        if {$limit eq ""} {
            set limit $default
        }

        # Split the group, and every device of no series chain that is wider
        # than the limit
        set group [dict get $row group]
        set items {}
        foreach chain [Chains $table $row $uses $ports] {
            if {[lindex $chain 0] in $group} {
                set parts [FoldGroup table [dict get $row centroid] $limit]
                foreach part $parts {
                    lappend items [list group $part [expr {[llength $parts] > 1}]]
                }
            } elseif {[llength $chain] == 1} {
                lappend items [list chain [SplitDevice table [lindex $chain 0] $limit] 0]
            } else {
                lappend items [list chain $chain 0]
            }
        }

        # Fill rows in order, giving a chain that fits one a fresh row. A group
        # part is never broken, and the parts of a folded group take a row each.
        set pieces {}
        set piece {}
        set length 0
        set pieceGroups {}
        set pieceGroup {}
        foreach item $items {
            lassign $item kind chain alone
            set whole [expr {$kind eq "group"}]
            set widths [lmap name $chain {lindex [CellWidths [dict get $table $name]] 0}]
            set chainLength [expr {[tcl::mathop::+ {*}$widths] + ([llength $chain] - 1) * $cellGap}]
            if {[llength $piece] && ($alone || $length + $cellGap + $chainLength > $limit && ($whole || $chainLength <= $limit))} {
                lappend pieces $piece
                lappend pieceGroups $pieceGroup
                set piece {}
                set pieceGroup {}
            }
            foreach name $chain width $widths {
                if {!$whole && [llength $piece] && $length + $cellGap + $width > $limit} {
                    lappend pieces $piece
                    lappend pieceGroups $pieceGroup
                    set piece {}
                    set pieceGroup {}
                }
                set length [expr {[llength $piece] ? $length + $cellGap + $width : $width}]
                lappend piece $name
            }
            if {$whole} {
                set pieceGroup $chain
            }
            if {$alone} {
                lappend pieces $piece
                lappend pieceGroups $pieceGroup
                set piece {}
                set pieceGroup {}
            }
        }
        if {[llength $piece]} {
            lappend pieces $piece
            lappend pieceGroups $pieceGroup
        }

        foreach piece $pieces pieceGroup $pieceGroups {
            lappend folded [dict create type [dict get $row type] devices $piece group $pieceGroup]
        }
    }
    return $folded
}

# Cut a row into series chains, and its centroid group into one
proc ::dsz::layout::Chains {table row uses ports} {
    set group [dict get $row group]
    set chains {}
    set chain {}
    foreach name [dict get $row devices] {
        if {[llength $chain] && (($name in $group) != ([lindex $chain end] in $group)
                || ($name ni $group && ![Series [dict get $table [lindex $chain end]] [dict get $table $name] $uses $ports]))} {
            lappend chains $chain
            set chain {}
        }
        lappend chain $name
    }
    lappend chains $chain
    return $chains
}

# Fingers of a part in a row of the given limit, at least one
proc ::dsz::layout::FingersWithin {entry limit} {
    variable fingerExtra
    return [expr {max(1, ($limit - $fingerExtra) / ([dict get $entry length] + $fingerExtra))}]
}

# Split a device wider than the limit into parallel parts named NAME_rN
proc ::dsz::layout::SplitDevice {tableName name limit} {
    upvar 1 $tableName table
    set entry [dict get $table $name]
    set fingers [dict get $entry fingers]
    if {$fingers < 2 || [lindex [CellWidths $entry] 0] <= $limit} {
        return [list $name]
    }
    set count [expr {($fingers + [FingersWithin $entry $limit] - 1) / [FingersWithin $entry $limit]}]
    if {$count == 1} {
        return [list $name]
    }
    set parts {}
    for {set part 1} {$part <= $count} {incr part} {
        set share [expr {$fingers / $count + ($part <= $fingers % $count)}]
        set partName ${name}_r$part
        if {[dict exists $table $partName]} {
            Fail "device $name: part $partName has the name of a device"
        }
        dict set table $partName [dict merge $entry [dict create name $partName fingers $share]]
        lappend parts $partName
    }
    dict unset table $name
    return $parts
}

# Fold a centroid group longer than the limit into rows of an even number of
# fingers of each device, which keeps both gate centroids in every row
proc ::dsz::layout::FoldGroup {tableName centroid limit} {
    upvar 1 $tableName table
    variable cellGap
    set first [dict get $centroid first]
    set second [dict get $centroid second]
    set fingers [dict get $centroid fingers]
    set width [lindex [CellWidths [dict get $centroid dummy]] 0]

    # Count the finger pairs of each device that fit one row
    set cells [expr {($limit + $cellGap) / ($width + $cellGap)}]
    set perRow [expr {max(1, ($cells - 2) / 4)}]
    set count [expr {($fingers / 2 + $perRow - 1) / $perRow}]
    if {$count <= 1} {
        return [list [PairRow $first $second 1 $fingers {}]]
    }

    # Number the dummies of each row
    dict unset table ${first}_dummyL
    dict unset table ${first}_dummyR
    set parts {}
    set start 1
    for {set part 1} {$part <= $count} {incr part} {
        set share [expr {2 * ($fingers / 2 / $count + ($part <= $fingers / 2 % $count))}]
        foreach side {L R} {
            set name ${first}_dummy$side$part
            if {[dict exists $table $name]} {
                Fail "centroid pair $first $second: dummy $name has the name of a device"
            }
            dict set table $name [dict merge [dict get $centroid dummy] [dict create name $name]]
        }
        lappend parts [PairRow $first $second $start $share $part]
        incr start $share
    }
    return $parts
}

# Group neighbouring rows of one type inside one guard ring
proc ::dsz::layout::Groups {rows table} {
    set groups {}
    set first 0
    for {set index 1} {$index <= [llength $rows]} {incr index} {
        set type [dict get [lindex $rows $first] type]
        if {$index < [llength $rows] && [dict get [lindex $rows $index] type] eq $type} {
            continue
        }
        set last [expr {$index - 1}]
        set net vss
        if {$type eq "pfet"} {
            set bodies {}
            foreach row [lrange $rows $first $last] {
                foreach name [dict get $row devices] {
                    lappend bodies [dict get $table $name b]
                }
            }
            set bodies [lsort -unique $bodies]
            if {[llength $bodies] != 1} {
                Fail "pfet rows $first to $last share one n-well but have bodies on [join $bodies {, }]"
            }
            set net [lindex $bodies 0]
        }
        lappend groups [dict create type $type first $first last $last net $net]
        set first $index
    }
    return $groups
}

# Place device cells along each row
proc ::dsz::layout::PlaceColumns {tableName rows} {
    upvar 1 $tableName table
    variable cellGap
    variable ringWidth
    variable ringGap

    set start [expr {$ringWidth + $ringGap}]
    set rowIndex 0
    foreach row $rows {
        set x $start
        foreach name [dict get $row devices] {
            lassign [CellWidths [dict get $table $name]] cellWidth diffusionWidth
            dict set table $name row $rowIndex
            dict set table $name left $x
            dict set table $name right [expr {$x + $cellWidth}]
            dict set table $name diffusionLeft [expr {$x + ($cellWidth - $diffusionWidth) / 2}]
            dict set table $name diffusionWidth $diffusionWidth
            dict set table $name barLeft $x
            dict set table $name barRight [expr {$x + $cellWidth}]
            dict set table $name joined {}
            set x [expr {$x + $cellWidth + $cellGap}]
        }
        incr rowIndex
    }
}

# Close each ring round its own widest row, risers included
proc ::dsz::layout::RingRights {table rows groups} {
    variable metal1PadHalf
    variable ringWidth
    variable ringGap

    set ringRights {}
    foreach group $groups {
        set widest 0
        foreach row [lrange $rows [dict get $group first] [dict get $group last]] {
            foreach name [dict get $row devices] {
                set widest [expr {max($widest, [dict get $table $name right])}]
                if {[dict exists $table $name riser]} {
                    set widest [expr {max($widest, [dict get $table $name riser] + $metal1PadHalf)}]
                }
            }
        }
        lappend ringRights [expr {$widest + $ringGap + $ringWidth}]
    }
    return $ringRights
}

# Join series neighbours without tracks
proc ::dsz::layout::Bridges {tableName rows uses ports} {
    upvar 1 $tableName table
    variable contactInset
    variable stripHalfWidth
    variable barSpace
    variable riserOffset

    foreach row $rows {

        # Run a source bar under the first drain strip of the next device
        foreach left [lrange [dict get $row devices] 0 end-1] right [lrange [dict get $row devices] 1 end] {
            set net [dict get $table $left s]
            if {$net ne [dict get $table $right d] || $net in $ports || [llength [dict get $uses $net]] != 2} {
                continue
            }
            set strip [expr {[dict get $table $right diffusionLeft] + $contactInset}]
            dict set table $left barRight [expr {$strip + $stripHalfWidth}]
            dict set table $right barLeft [expr {$strip + $stripHalfWidth + $barSpace}]
            dict set table $right drainStrip $strip
            dict set table $right bridgeFrom $left
            dict set table $left joined [linsert [dict get $table $left joined] end s]
            dict set table $right joined [linsert [dict get $table $right joined] end d]
        }

        # Take the last source up past the row end when its net lies above.
        # Its riser passes beside the row, so the ring makes room for it.
        set last [lindex [dict get $row devices] end]
        set entry [dict get $table $last]
        set above 1
        foreach use [dict get $uses [dict get $entry s]] {
            lassign [split $use .] name terminal
            if {$use ne "$last.s" && [dict get $table $name row] <= [dict get $entry row]} {
                set above 0
            }
        }
        if {$above} {
            set x [expr {[dict get $entry right] + $riserOffset}]
            dict set table $last riser $x
            dict set table $last barRight $x
        }
    }
}

# Choose the channel of every terminal and ring tie
proc ::dsz::layout::Channels {table rows groups} {
    set straps {}
    set presence [dict create]

    # Send gates up and sources down
    dict for {name entry} $table {
        set row [dict get $entry row]
        lappend straps [dict create owner $name terminal g net [dict get $entry g] channel [expr {$row + 1}] up 1]
        dict set presence [dict get $entry g] [expr {$row + 1}] 1
        if {[dict exists $entry riser]} {
            lappend straps [dict create owner $name terminal s net [dict get $entry s] channel [expr {$row + 1}] up 1 x [dict get $entry riser]]
            dict set presence [dict get $entry s] [expr {$row + 1}] 1
        } elseif {"s" ni [dict get $entry joined]} {
            lappend straps [dict create owner $name terminal s net [dict get $entry s] channel $row up 0]
            dict set presence [dict get $entry s] $row 1
        }
    }

    # Send drains where their net already is, or towards it
    foreach row $rows {
        foreach name [dict get $row devices] {
            set entry [dict get $table $name]
            if {"d" in [dict get $entry joined]} {
                continue
            }
            set net [dict get $entry d]
            set below [dict get $entry row]
            set above [expr {$below + 1}]
            set elsewhere {}
            if {[dict exists $presence $net]} {
                set elsewhere [lsort -integer [dict keys [dict get $presence $net]]]
            }
            if {$above in $elsewhere} {
                set up 1
            } elseif {$below in $elsewhere} {
                set up 0
            } elseif {[llength $elsewhere] && [lindex $elsewhere end] < $below} {
                set up 0
            } elseif {[llength $elsewhere] && [lindex $elsewhere 0] > $above} {
                set up 1
            } else {
                set up [expr {[dict get $entry type] eq "nfet"}]
            }
            set channel [expr {$up ? $above : $below}]
            lappend straps [dict create owner $name terminal d net $net channel $channel up $up]
            dict set presence $net $channel 1
        }
    }

    # Tie rings beside their groups
    set index 0
    foreach group $groups {
        set net [dict get $group net]
        set below [dict get $group first]
        set above [expr {[dict get $group last] + 1}]
        if {[dict exists $presence $net $above] && ![dict exists $presence $net $below]} {
            set channel $above
            set up 1
        } else {
            set channel $below
            set up 0
        }
        lappend straps [dict create owner ring$index group $index terminal ring net $net channel $channel up $up]
        dict set presence $net $channel 1
        incr index
    }
    return $straps
}

# Give each strap a slot on the strap grid
proc ::dsz::layout::Slots {straps table ringRights} {
    variable metal2Half
    variable slotPitch

    # Straps going up take even slots and straps going down odd ones, so the
    # two rows beside a channel never put a strap in the same place.
    set used [dict create]
    set placed {}

    # Block the slots beside risers
    foreach strap $straps {
        if {[dict exists $strap x]} {
            set x [dict get $strap x]
            for {set slot [expr {$x / $slotPitch}]} {$slot <= $x / $slotPitch + 1} {incr slot} {
                if {abs($slot * $slotPitch - $x) < $slotPitch} {
                    dict set used [dict get $strap channel] $slot 1
                }
            }
            lappend placed $strap
        }
    }

    foreach strap $straps {
        if {[dict exists $strap x]} {
            continue
        }
        set owner [dict get $strap owner]
        if {[dict get $strap terminal] eq "ring"} {
            set low $metal2Half
            set high [expr {[lindex $ringRights [dict get $strap group]] - $metal2Half}]
        } else {
            set low [expr {[dict get $table $owner left] + $metal2Half}]
            set high [expr {[dict get $table $owner right] - $metal2Half}]
            if {[dict get $strap terminal] eq "s"} {
                set low [expr {max($low, [dict get $table $owner barLeft] + $metal2Half)}]
            }
        }
        set parity [expr {[dict get $strap up] ? 0 : 1}]
        set channel [dict get $strap channel]
        set slot [expr {($low + $slotPitch - 1) / $slotPitch}]
        if {$slot % 2 != $parity} {
            incr slot
        }
        while {$slot * $slotPitch <= $high && [dict exists $used $channel $slot]} {
            incr slot 2
        }
        if {$slot * $slotPitch > $high} {
            Fail "no free strap slot for $owner.[dict get $strap terminal] in channel $channel"
        }
        dict set used $channel $slot 1
        dict set strap x [expr {$slot * $slotPitch}]
        lappend placed $strap
    }
    return $placed
}

# Order the nets of each channel. The nets of matched pairs come first,
# nested so that the two nets of every pair lie mirrored about the pairs'
# middle, and an empty track parts them from the other nets, ports first.
# Both nets of a pair then have the same single nets beside them, none.
proc ::dsz::layout::ChannelNets {straps ports channelCount pairs} {
    set channelNets [dict create]
    for {set channel 0} {$channel < $channelCount} {incr channel} {
        set nets {}
        foreach strap $straps {
            if {[dict get $strap channel] == $channel} {
                lappend nets [dict get $strap net]
            }
        }
        set nets [lsort -unique $nets]

        # Split paired nets from single ones
        set low {}
        set high {}
        set singles {}
        foreach net $nets {
            if {[dict exists $pairs $net] && [dict get $pairs $net] in $nets} {
                set partner [dict get $pairs $net]
                if {[string compare $net $partner] < 0} {
                    lappend low $net
                    set high [linsert $high 0 $partner]
                }
                continue
            }
            lappend singles $net
        }
        set ordered {}
        foreach port $ports {
            if {$port in $singles} {
                lappend ordered $port
            }
        }
        foreach net $singles {
            if {$net ni $ports} {
                lappend ordered $net
            }
        }
        if {[llength $low] && [llength $ordered]} {
            set ordered [linsert $ordered 0 ""]
        }
        dict set channelNets $channel [concat $low $high $ordered]
    }
    return $channelNets
}

# Half the widest diffusion of a row
proc ::dsz::layout::HalfWidest {table row} {
    set half 0
    foreach name [dict get $row devices] {
        set half [expr {max($half, [dict get $table $name width] / 2)}]
    }
    return $half
}

# Stack channels, rings and rows from the bottom
proc ::dsz::layout::StackRows {tableName rows groups channelNets} {
    upvar 1 $tableName table
    variable gateContactOffset
    variable gateViaRise
    variable metal2Half
    variable sourceBarDrop
    variable trackPitch
    variable trackMargin
    variable ringWidth
    variable ringGap
    variable rowGap
    variable groupGap
    variable tapReach

    set groupOfRow [dict create]
    set index 0
    foreach group $groups {
        for {set row [dict get $group first]} {$row <= [dict get $group last]} {incr row} {
            dict set groupOfRow $row $index
        }
        incr index
    }

    set rowCount [llength $rows]

    # Make each channel inside an interdigitated group as tall as it or its
    # mirror channel needs, room for a tap bar included, so that a mirror
    # pair of stacks lies exactly opposite about the group's centre
    set spans [dict create]
    set index 0
    foreach row $rows {
        if {[dict exists $row matched]} {
            set group [dict get $row matched]
            if {![dict exists $spans $group]} {
                dict set spans $group first $index
            }
            dict set spans $group last $index
        }
        incr index
    }
    set innerHeight [dict create]
    set least [expr {max($rowGap, 2 * $ringGap + $ringWidth)}]
    dict for {group span} $spans {
        set first [dict get $span first]
        set last [dict get $span last]
        for {set channel [expr {$first + 1}]} {$channel <= $last} {incr channel} {
            set mirror [expr {$first + $last + 1 - $channel}]
            set count [expr {max([llength [dict get $channelNets $channel]], [llength [dict get $channelNets $mirror]])}]
            set needed [expr {$count ? 2 * $trackMargin + ($count - 1) * $trackPitch : 0}]
            dict set innerHeight $channel [expr {max($least, $needed)}]
        }
    }

    set y 0
    set trackY [dict create]
    set rowPlaces {}
    set ringPlaces [dict create]
    for {set channel 0} {$channel <= $rowCount} {incr channel} {

        # Channel below the row
        set nets [dict get $channelNets $channel]
        set inside 0
        if {$channel == 0 || $channel == $rowCount} {
            set minimum 0
        } elseif {[dict get $groupOfRow [expr {$channel - 1}]] != [dict get $groupOfRow $channel]} {
            set minimum $groupGap
        } else {
            set minimum $rowGap
            set inside 1
            if {[dict exists $innerHeight $channel]} {
                set minimum [dict get $innerHeight $channel]
            }
        }
        set needed [expr {[llength $nets] ? 2 * $trackMargin + ([llength $nets] - 1) * $trackPitch : 0}]
        set height [expr {max($minimum, $needed)}]

        # Add a tap bar where the next row would sit out of reach of the last tap
        if {$inside} {
            set halfWidest [HalfWidest $table [lindex $rows $channel]]
            set diffusionTop [expr {$y + $height + 2 * $halfWidest + $sourceBarDrop + $metal2Half}]
            if {$diffusionTop - $lastTap > $tapReach} {
                set height [expr {max($height, 2 * $ringGap + $ringWidth)}]
                set barBottom [expr {$y + ($height - $ringWidth) / 20 * 10}]
                set group [dict get $groupOfRow $channel]
                dict set ringPlaces $group bars [linsert [dict get $ringPlaces $group bars] end $barBottom]
                set lastTap [expr {$barBottom + $ringWidth}]
            }
        }

        set index 0
        foreach net $nets {
            if {$net ne ""} {
                dict set trackY $channel $net [expr {$y + $trackMargin + $index * $trackPitch}]
            }
            incr index
        }
        set y [expr {$y + $height}]
        if {$channel == $rowCount} {
            break
        }

        # Ring bottom, row, ring top
        set row $channel
        set group [dict get $groupOfRow $row]
        if {[dict get [lindex $groups $group] first] == $row} {
            dict set ringPlaces $group bottom $y
            dict set ringPlaces $group bars {}
            set y [expr {$y + $ringWidth + $ringGap}]
            set lastTap [expr {$y - $ringGap}]
        }
        set halfWidest [HalfWidest $table [lindex $rows $row]]
        set gateOffset [dict get $gateContactOffset [dict get [lindex $rows $row] type]]
        set centre [expr {$y + $halfWidest + $sourceBarDrop + $metal2Half}]
        set top [expr {$centre + $halfWidest + $gateOffset + $gateViaRise + $metal2Half}]
        lappend rowPlaces [dict create bottom $y centre $centre top $top]
        foreach name [dict get [lindex $rows $row] devices] {
            dict set table $name centre $centre
        }
        set y $top
        if {[dict get [lindex $groups $group] last] == $row} {
            set y [expr {$y + $ringGap + $ringWidth}]
            dict set ringPlaces $group top $y
        }
    }
    return [dict create trackY $trackY rowPlaces $rowPlaces ringPlaces $ringPlaces top $y]
}

# Terminal heights of a placed device: gate via, drain bar, source via
proc ::dsz::layout::Terminals {entry} {
    variable gateContactOffset
    variable gateViaRise
    variable sourceBarDrop
    set centre [dict get $entry centre]
    set half [expr {[dict get $entry width] / 2}]
    set gate [expr {$centre + $half + [dict get $gateContactOffset [dict get $entry type]] + $gateViaRise}]
    set source [expr {$centre - $half - $sourceBarDrop}]
    return [dict create g $gate d $centre s $source]
}

# Lay out the whole cell, trying several fold limits for rows without one
proc ::dsz::layout::Plan {cell ports devices rows} {
    variable cellGap
    variable foldTrials

    set inputs [Inputs $cell $ports $devices $rows]
    set table [dict get $inputs devices]

    # Span the trials from the widest device to the longest row
    set widest 0
    set longest {}
    set breaks {}
    foreach row [dict get $inputs rows] {
        if {[dict get $row limit] ne ""} {
            continue
        }
        if {[llength [dict get $row stacks]]} {
            set widths [BandWidths $row]
            lappend breaks {*}$widths
            set widest [expr {max($widest, [lindex $widths 0])}]
            set longest [expr {$longest eq "" ? [lindex $widths end] : max($longest, [lindex $widths end])}]
            continue
        }
        set length [expr {-$cellGap}]
        foreach name [dict get $row devices] {
            incr length [expr {[lindex [CellWidths [dict get $table $name]] 0] + $cellGap}]
        }
        lappend breaks $length
        set longest [expr {$longest eq "" ? $length : max($longest, $length)}]

        # Take the narrowest part of every chain, and the widths at which a
        # split device or a folded group takes one row fewer
        foreach chain [Chains $table $row [dict get $inputs uses] [dict get $inputs ports]] {
            if {[lindex $chain 0] in [dict get $row group]} {
                set widths [GroupWidths [dict get $row centroid]]
            } elseif {[llength $chain] == 1} {
                set widths [PartWidths [dict get $table [lindex $chain 0]]]
            } else {
                set widths [lmap name $chain {lindex [CellWidths [dict get $table $name]] 0}]
                set widths [list [tcl::mathfunc::max {*}$widths]]
            }
            lappend breaks {*}$widths
            set widest [expr {max($widest, [lindex $widths 0])}]
        }
    }
    set limits [list $longest]
    if {$longest ne "" && $longest > $widest} {
        set limits {}
        for {set trial 0} {$trial < $foldTrials} {incr trial} {
            lappend limits [expr {$widest + ($longest - $widest) * $trial / ($foldTrials - 1) / 10 * 10}]
        }
    }

    set aspect [dict get $inputs aspect]
    if {![llength $aspect]} {
        return [Smallest [lmap limit $limits {Build $inputs $limit}]]
    }

    # Add every width at which a group takes one band fewer or a row stays whole
    if {$longest ne ""} {
        foreach limit [lsort -integer -unique $breaks] {
            if {$limit >= $widest && $limit <= $longest && $limit ni $limits} {
                lappend limits $limit
            }
        }
        set limits [lsort -integer $limits]
    }
    return [SmallestWithin [lmap limit $limits {Build $inputs $limit}] $aspect]
}

# Widths of a device split into one to partLimit parts, narrowest first
proc ::dsz::layout::PartWidths {entry} {
    variable partLimit
    set fingers [dict get $entry fingers]
    set widths {}
    for {set count 1} {$count <= min($fingers, $partLimit)} {incr count} {
        set share [expr {($fingers + $count - 1) / $count}]
        lappend widths [lindex [CellWidths [dict merge $entry [dict create fingers $share]]] 0]
    }
    return [lsort -integer -unique $widths]
}

# Widths of a centroid group folded into one row or more, narrowest first
proc ::dsz::layout::GroupWidths {centroid} {
    variable cellGap
    variable partLimit
    set width [lindex [CellWidths [dict get $centroid dummy]] 0]
    set pairs [expr {[dict get $centroid fingers] / 2}]
    set widths {}
    for {set count 1} {$count <= min($pairs, $partLimit)} {incr count} {
        set cells [expr {4 * (($pairs + $count - 1) / $count) + 2}]
        lappend widths [expr {$cells * $width + ($cells - 1) * $cellGap}]
    }
    return [lsort -integer -unique $widths]
}

# Widths of an interdigitated group at each count of bands
proc ::dsz::layout::BandWidths {row} {
    variable cellGap
    set width [lindex [CellWidths [dict get $row dummy]] 0]
    set count [llength [dict get $row stacks]]
    set widths {}
    for {set bands 1} {$bands <= $count} {incr bands} {
        if {$count % 2 && $bands % 2 == 0} {
            continue
        }
        set columns [expr {($count + $bands - 1) / $bands}]
        if {$count % 2} {
            incr columns [expr {1 - $columns % 2}]
        }
        lappend widths [expr {($columns + 2) * $width + ($columns + 1) * $cellGap}]
    }
    return [lsort -integer -unique $widths]
}

# Pick the smallest plan whose aspect lies within a factor of the target,
# the nearer aspect and then the later plan on a tie
proc ::dsz::layout::SmallestWithin {plans aspect} {
    variable aspectFactor
    set target [dict get $aspect target]

    set best {}
    set nearest {}
    foreach plan $plans {
        lassign [Bounds $plan] left bottom right top
        set width [expr {$right - $left}]
        set height [expr {$top - $bottom}]
        set distance [expr {abs(log(double($width) / $height / $target))}]
        if {$nearest eq {} || $distance < [lindex $nearest 0]} {
            set nearest [list $distance $width $height]
        }
        if {$width > $aspectFactor * $target * $height || $aspectFactor * $width < $target * $height} {
            continue
        }
        set area [expr {wide($width) * $height}]
        if {$best eq {} || $area < $bestArea || ($area == $bestArea && $distance <= $bestDistance)} {
            set best $plan
            set bestArea $area
            set bestDistance $distance
        }
    }

    if {$best eq {}} {
        lassign $nearest distance width height
        set shape [expr {double($width) / $height > $target ? "wide" : "tall"}]
        Fail [format "%s: aspect %s: no placement comes within a factor of %g of the target, and the nearest is too %s at %.3f (%.3f um by %.3f um)" \
            [dict get $aspect where] $target $aspectFactor $shape [expr {double($width) / $height}] \
            [expr {$width / 1000.0}] [expr {$height / 1000.0}]]
    }
    return $best
}

# Pick the plan of the smallest cell, the later one on a tie
proc ::dsz::layout::Smallest {plans} {
    set best {}
    foreach plan $plans {
        set area [Area $plan]
        if {$best eq {} || $area <= $bestArea} {
            set best $plan
            set bestArea $area
        }
    }
    return $best
}

# Bounding box area of a plan, wells included
proc ::dsz::layout::Area {plan} {
    lassign [Bounds $plan] left bottom right top
    return [expr {wide($right - $left) * ($top - $bottom)}]
}

# Bounding box of a plan, wells included: left, bottom, right, top
proc ::dsz::layout::Bounds {plan} {
    variable metal2Half
    variable metal3Half
    variable wellMargin
    variable markerMargin

    set left 0
    set right 0
    set bottom 0
    set top 0
    foreach ring [dict get $plan rings] {
        set margin [expr {[dict get $ring type] eq "pfet" ? $wellMargin : $markerMargin}]
        set left [expr {min($left, [dict get $ring left] - $margin)}]
        set right [expr {max($right, [dict get $ring right] + $margin)}]
        set bottom [expr {min($bottom, [dict get $ring bottom] - $margin)}]
        set top [expr {max($top, [dict get $ring top] + $margin)}]
    }
    foreach track [dict get $plan tracks] {
        set left [expr {min($left, [dict get $track left] - $metal3Half)}]
        set right [expr {max($right, [dict get $track right] + $metal3Half)}]
        set bottom [expr {min($bottom, [dict get $track y] - $metal3Half)}]
        set top [expr {max($top, [dict get $track y] + $metal3Half)}]
    }
    dict for {net column} [dict get $plan columns] {
        set left [expr {min($left, [dict get $column x] - $metal2Half)}]
    }
    return [list $left $bottom $right $top]
}

# Give each spanning net, {net bottom top}, a column, 0 the innermost. The
# nets of matched pairs take nested columns, A at level i and its partner at
# 2L - 1 - i of L levels, then the shield net's column or an empty one, and
# the single nets follow. Spans a track pitch apart or more share a column,
# lowest first. The shield takes its column whenever pairs have columns,
# though it may span one channel alone.
proc ::dsz::layout::PackColumns {spanning {pairs {}} {shield ""}} {
    set spans [dict create]
    foreach item $spanning {
        dict set spans [lindex $item 0] [lrange $item 1 2]
    }

    # Split paired nets from single ones
    set pairSpans {}
    set singles {}
    foreach item $spanning {
        lassign $item net bottom top
        if {[dict exists $pairs $net] && [dict exists $spans [dict get $pairs $net]]} {
            set partner [dict get $pairs $net]
            if {[string compare $net $partner] < 0} {
                lassign [dict get $spans $partner] otherBottom otherTop
                lappend pairSpans [list [list $net $partner] [expr {min($bottom, $otherBottom)}] [expr {max($top, $otherTop)}]]
            }
            continue
        }
        if {$net ne $shield} {
            lappend singles $item
        }
    }

    set indices [dict create]
    set levels [LeftEdge $pairSpans]
    set count [expr {[llength $levels] ? [tcl::mathfunc::max {*}[dict values $levels]] + 1 : 0}]
    dict for {pair level} $levels {
        lassign $pair net partner
        dict set indices $net $level
        dict set indices $partner [expr {2 * $count - 1 - $level}]
    }
    if {$shield ne "" && $count} {
        dict set indices $shield [expr {2 * $count}]
    } elseif {$shield ne "" && [dict exists $spans $shield]} {
        lappend singles [list $shield {*}[dict get $spans $shield]]
    }
    set base [expr {$count ? 2 * $count + 1 : 0}]
    dict for {net level} [LeftEdge $singles] {
        dict set indices $net [expr {$base + $level}]
    }
    return $indices
}

# Pack spans {key bottom top} into levels, a track pitch apart at least
proc ::dsz::layout::LeftEdge {spans} {
    variable trackPitch
    set tops {}
    set levels [dict create]
    foreach item [lsort -integer -index 1 [lsort -index 0 $spans]] {
        lassign $item key bottom top
        set index 0
        while {$index < [llength $tops] && [lindex $tops $index] + $trackPitch > $bottom} {
            incr index
        }
        if {$index == [llength $tops]} {
            lappend tops $top
        } else {
            lset tops $index $top
        }
        dict set levels $key $index
    }
    return $levels
}

# Lay out the cell with one fold limit for rows that give none
proc ::dsz::layout::Build {inputs limit} {
    variable columnOffset
    variable columnPitch
    variable trackMinimumLength
    variable ringWidth

    set cell [dict get $inputs cell]
    set ports [dict get $inputs ports]
    set table [dict get $inputs devices]
    set rows [Fold table [Arrange table [dict get $inputs rows] $limit] [dict get $inputs uses] $ports $limit]
    set uses [Uses $table]
    set groups [Groups $rows $table]

    PlaceColumns table $rows
    Bridges table $rows $uses $ports
    set ringRights [RingRights $table $rows $groups]
    set straps [Slots [Channels $table $rows $groups] $table $ringRights]
    set channelNets [ChannelNets $straps $ports [expr {[llength $rows] + 1}] [dict get $inputs pairs]]
    set stack [StackRows table $rows $groups $channelNets]
    set trackY [dict get $stack trackY]

    # Give nets that span channels a side column. Nets whose spans lie a
    # track pitch apart or more share a column, lowest span first.
    set spans [dict create]
    dict for {channel nets} $trackY {
        dict for {net y} $nets {
            dict lappend spans $net $y
        }
    }
    set spanning {}
    dict for {net levels} $spans {
        set levels [lsort -integer $levels]
        if {[llength $levels] > 1} {
            lappend spanning [list $net [lindex $levels 0] [lindex $levels end]]
        }
    }
    # Run the ground between the pairs' columns and the single nets' as a
    # shield, as long as the pairs' columns, so that no pair's outer column
    # faces a switching net such as the clock.
    set indices [PackColumns $spanning [dict get $inputs pairs] vss]
    if {[dict exists $indices vss] && [dict exists $spans vss]} {
        set levels [dict get $spans vss]
        set bottom [tcl::mathfunc::min {*}$levels]
        set top [tcl::mathfunc::max {*}$levels]
        set kept {}
        foreach item $spanning {
            lassign $item net low high
            if {$net eq "vss"} {
                continue
            }
            if {[dict exists $indices $net] && [dict get $indices $net] < [dict get $indices vss]} {
                set bottom [expr {min($bottom, $low)}]
                set top [expr {max($top, $high)}]
            }
            lappend kept $item
        }
        set spanning [linsert $kept 0 [list vss $bottom $top]]
    }
    set columns [dict create]
    dict for {net index} $indices {
        foreach item $spanning {
            if {[lindex $item 0] eq $net} {
                lassign $item net bottom top
            }
        }
        set x [expr {-($columnOffset + $index * $columnPitch)}]
        dict set columns $net [dict create x $x bottom $bottom top $top]
    }

    # Set track ends
    set tracks {}
    dict for {channel nets} $trackY {
        dict for {net y} $nets {
            set xs {}
            foreach strap $straps {
                if {[dict get $strap channel] == $channel && [dict get $strap net] eq $net} {
                    lappend xs [dict get $strap x]
                }
            }
            if {[dict exists $columns $net]} {
                lappend xs [dict get $columns $net x]
            }
            set left [tcl::mathfunc::min {*}$xs]
            set right [expr {max([tcl::mathfunc::max {*}$xs], $left + $trackMinimumLength)}]
            lappend tracks [dict create channel $channel net $net y $y left $left right $right]
        }
    }

    # Place rings
    set rings {}
    set index 0
    foreach group $groups {
        lappend rings [dict merge $group [dict create left 0 right [lindex $ringRights $index] \
            bottom [dict get $stack ringPlaces $index bottom] \
            top [dict get $stack ringPlaces $index top] \
            bars [dict get $stack ringPlaces $index bars]]]
        incr index
    }

    # Fix strap ends
    set finished {}
    foreach strap $straps {
        dict set strap trackY [dict get $trackY [dict get $strap channel] [dict get $strap net]]
        if {[dict get $strap terminal] eq "ring"} {
            set ring [lindex $rings [dict get $strap group]]
            if {[dict get $strap up]} {
                dict set strap startY [expr {[dict get $ring top] - $ringWidth / 2}]
            } else {
                dict set strap startY [expr {[dict get $ring bottom] + $ringWidth / 2}]
            }
        } else {
            set terminals [Terminals [dict get $table [dict get $strap owner]]]
            dict set strap startY [dict get $terminals [dict get $strap terminal]]
        }
        lappend finished $strap
    }

    return [dict create cell $cell ports $ports devices $table rows $rows \
        rowPlaces [dict get $stack rowPlaces] rings $rings straps $finished \
        tracks $tracks columns $columns limit $limit]
}

proc ::dsz::layout::Rect {layer left bottom right top} {
    return "rect $layer [Um $left] [Um $bottom] [Um $right] [Um $top]"
}

# Emit the Magic script
proc ::dsz::layout::Script {plan} {
    variable generator
    variable diffusionLayer
    variable tapLayers
    variable fingerExtra
    variable contactInset
    variable stripHalfWidth
    variable gateContactOffset
    variable gatePadHalfHeight
    variable bboxMargin
    variable via1Half
    variable via2Half
    variable metal1PadHalf
    variable metal2Half
    variable metal3Half
    variable sourceBarDrop
    variable barHalf
    variable ringWidth
    variable ringContactInset
    variable ringMetalInset
    variable wellMargin
    variable prelude

    set cell [dict get $plan cell]
    set lines [list "load $cell" "box 0 0 0 0" "" "# $cell layout, written by dilslope-sizer" ""]
    lappend lines [string map [list \
        @M1@ [Um $metal1PadHalf] @M2@ [Um $metal2Half] @M3@ [Um $metal3Half] \
        @V1@ [Um $via1Half] @V2@ [Um $via2Half]] [string trim $prelude]] ""

    # Magic ends a startup script at its first error and still exits 0, so
    # the drawing runs under catch and leaves with exit 1 on any error.
    lappend lines "if \{\[catch \{" ""
    lappend lines "file delete -force build/gds/$cell.gds build/lef/$cell.lef" ""

    # Bottom gate contacts are left out so that source strips reach a bar
    # below the device.
    lappend lines "# Place devices"
    dict for {name entry} [dict get $plan devices] {
        set type [dict get $entry type]
        set half [expr {[dict get $entry width] / 2}]
        set centre [dict get $entry centre]
        set diffusionLeft [dict get $entry diffusionLeft]
        set diffusionRight [expr {$diffusionLeft + [dict get $entry diffusionWidth]}]
        set margin [dict get $bboxMargin $type]
        set left [expr {$diffusionLeft - [dict get $margin side]}]
        set bottom [expr {$centre - $half - [dict get $margin bottom]}]
        set right [expr {$diffusionRight + [dict get $margin side]}]
        set top [expr {$centre + $half + [dict get $gateContactOffset $type] + [dict get $margin top]}]
        lappend lines "box values [Um $left]um [Um $bottom]um [Um $left]um [Um $bottom]um"
        lappend lines "magic::gencell [dict get $generator $type] $name w [Um [dict get $entry width]] l [Um [dict get $entry length]] nf [dict get $entry fingers] m 1 guard 0 topc 1 botc 0"
        lappend lines "check_device $name [dict get $diffusionLayer $type] {[Um $left] [Um $bottom] [Um $right] [Um $top]} {[Um $diffusionLeft] [Um [expr {$centre - $half}]] [Um $diffusionRight] [Um [expr {$centre + $half}]]}"
    }
    lappend lines ""

    lappend lines "# Join gates, drains and sources"
    dict for {name entry} [dict get $plan devices] {
        set half [expr {[dict get $entry width] / 2}]
        set centre [dict get $entry centre]
        set left [dict get $entry left]
        set right [dict get $entry right]
        set pitch [expr {[dict get $entry length] + $fingerExtra}]
        set gate [expr {$centre + $half + [dict get $gateContactOffset [dict get $entry type]]}]
        set sourceBar [expr {$centre - $half - $sourceBarDrop}]
        lappend lines [Rect m1 $left [expr {$gate - $gatePadHalfHeight}] $right [expr {$gate + $gatePadHalfHeight}]]
        lappend lines [Rect m1 [dict get $entry barLeft] [expr {$sourceBar - $barHalf}] [dict get $entry barRight] [expr {$sourceBar + $barHalf}]]
        if {[dict exists $entry drainStrip]} {
            set x [dict get $entry drainStrip]
            set from [dict get $plan devices [dict get $entry bridgeFrom]]
            set fromBar [expr {$centre - [dict get $from width] / 2 - $sourceBarDrop}]
            lappend lines [Rect m1 [expr {$x - $stripHalfWidth}] [expr {min($fromBar, $centre - $half)}] [expr {$x + $stripHalfWidth}] [expr {max($fromBar, $centre - $half)}]]
        }
        lappend lines [Rect m2 $left [expr {$centre - $metal2Half}] $right [expr {$centre + $metal2Half}]]
        for {set strip 0} {$strip <= [dict get $entry fingers]} {incr strip} {
            set x [expr {[dict get $entry diffusionLeft] + $contactInset + $strip * $pitch}]
            if {$strip % 2 == 0} {
                lappend lines "via1 [Um $x] [Um $centre]"
            } else {
                lappend lines [Rect m1 [expr {$x - $stripHalfWidth}] $sourceBar [expr {$x + $stripHalfWidth}] [expr {$centre - $half}]]
            }
        }
    }
    lappend lines ""

    lappend lines "# Draw guard rings"
    foreach ring [dict get $plan rings] {
        set left [dict get $ring left]
        set right [dict get $ring right]
        set bottom [dict get $ring bottom]
        set top [dict get $ring top]
        set layers [dict get $tapLayers [dict get $ring type]]
        if {[dict get $ring type] eq "pfet"} {
            lappend lines [Rect nwell [expr {$left - $wellMargin}] [expr {$bottom - $wellMargin}] [expr {$right + $wellMargin}] [expr {$top + $wellMargin}]]
        }
        set sides [list \
            [list $left $bottom $right [expr {$bottom + $ringWidth}]] \
            [list $left [expr {$top - $ringWidth}] $right $top] \
            [list $left $bottom [expr {$left + $ringWidth}] $top] \
            [list [expr {$right - $ringWidth}] $bottom $right $top]]
        foreach bar [dict get $ring bars] {
            lappend sides [list $left $bar $right [expr {$bar + $ringWidth}]]
        }
        foreach side $sides {
            lassign $side x0 y0 x1 y1
            lappend lines [Rect [dict get $layers diffusion] $x0 $y0 $x1 $y1]
            foreach layer {li m1} {
                lappend lines [Rect $layer [expr {$x0 + $ringMetalInset}] [expr {$y0 + $ringMetalInset}] [expr {$x1 - $ringMetalInset}] [expr {$y1 - $ringMetalInset}]]
            }
        }
        foreach side $sides {
            lassign $side x0 y0 x1 y1
            foreach layer [list [dict get $layers contact] mcon] {
                lappend lines [Rect $layer [expr {$x0 + $ringContactInset}] [expr {$y0 + $ringContactInset}] [expr {$x1 - $ringContactInset}] [expr {$y1 - $ringContactInset}]]
            }
        }
    }
    lappend lines ""

    lappend lines "# Strap terminals to tracks"
    foreach strap [dict get $plan straps] {
        set x [dict get $strap x]
        set start [dict get $strap startY]
        set end [dict get $strap trackY]
        lappend lines [Rect m2 [expr {$x - $metal2Half}] [expr {min($start, $end)}] [expr {$x + $metal2Half}] [expr {max($start, $end)}]]
        if {[dict get $strap terminal] ne "d"} {
            lappend lines "via1 [Um $x] [Um $start]"
        }
        lappend lines "via2 [Um $x] [Um $end]"
    }
    lappend lines ""

    lappend lines "# Draw tracks and side columns"
    foreach track [dict get $plan tracks] {
        set y [dict get $track y]
        lappend lines [Rect m3 [expr {[dict get $track left] - $metal3Half}] [expr {$y - $metal3Half}] [expr {[dict get $track right] + $metal3Half}] [expr {$y + $metal3Half}]]
    }
    dict for {net column} [dict get $plan columns] {
        set x [dict get $column x]
        lappend lines [Rect m2 [expr {$x - $metal2Half}] [expr {[dict get $column bottom] - $metal2Half}] [expr {$x + $metal2Half}] [expr {[dict get $column top] + $metal2Half}]]
        foreach track [dict get $plan tracks] {
            if {[dict get $track net] eq $net} {
                lappend lines "via2 [Um $x] [Um [dict get $track y]]"
            }
        }
    }
    lappend lines ""

    lappend lines "# Label ports on the lowest track"
    set index 1
    foreach port [dict get $plan ports] {
        set chosen {}
        foreach track [dict get $plan tracks] {
            if {[dict get $track net] eq $port && ($chosen eq {} || [dict get $track channel] < [dict get $chosen channel])} {
                set chosen $track
            }
        }
        set x [dict get $chosen left]
        set y [dict get $chosen y]
        lappend lines "box values [Um [expr {$x - $metal3Half}]]um [Um [expr {$y - $metal3Half}]]um [Um [expr {$x + $metal3Half}]]um [Um [expr {$y + $metal3Half}]]um"
        lappend lines "label $port c metal3" "port make $index"
        switch -- $port {
            vdd {lappend lines "port use power"}
            vss {lappend lines "port use ground"}
        }
        lappend lines "port class inout"
        incr index
    }
    lappend lines ""

    lappend lines "# Write GDS and LEF" "select clear" "file mkdir build/gds build/lef"
    lappend lines "gds write build/gds/$cell.gds" "lef write build/lef/$cell.lef"
    lappend lines "" "\} message\]\} \{"
    lappend lines "    puts stderr \"layout of $cell failed: \$message\"" "    exit 1" "\}"
    lappend lines "quit -noprompt"
    return [join $lines \n]\n
}
