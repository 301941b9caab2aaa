# Trim study of a reference pair

namespace eval ::dsz::trim {
    variable measure_corner tt
}

# Spec without the entries that the trim study predicts, for the search
proc ::dsz::trim::searched_spec {block spec} {
    if {![dict size [dict get $block trim]]} {
        return $spec
    }
    set kept [dict create]
    dict for {row entry} $spec {
        if {[dict get $entry figure] ni $::dsz::topo::study_figures} {
            dict set kept $row $entry
        }
    }
    return $kept
}

# Standard-normal values from Tcl's generator, two uniform draws each
proc ::dsz::trim::normals {seed count} {
    expr {srand($seed)}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set radius [expr {sqrt(-2.0 * log(rand()))}]
        lappend values [expr {$radius * cos(2.0 * pi() * rand())}]
    }
    return $values
}

# Threshold draws of one sample, one a biased device in topology order
proc ::dsz::trim::draws {block index} {
    set names [::dsz::engine::active $block]
    set seed [expr {[dict get $block trim seed] + $index - 1}]
    set draws [dict create]
    foreach name $names value [normals $seed [llength $names]] {
        dict set draws $name $value
    }
    return $draws
}

# Current of a device in one sample: the corner's nominal current plus
# every coefficient of its deviation times that device's draw
proc ::dsz::trim::sample_current {prediction name draws} {
    set amps [dict get $prediction ops $name id]
    dict for {source coefficient} [dict get $prediction deviations $name] {
        if {![dict exists $draws $source]} {
            error "no draw for $source, which moves the current of $name"
        }
        set amps [expr {$amps + $coefficient * [dict get $draws $source]}]
    }
    return $amps
}

# Minus source at a code, each leg whose bit is set added
proc ::dsz::trim::minus_current {trim currents code} {
    set amps [dict get $currents [dict get $trim minus]]
    set bit 0
    foreach leg [dict get $trim legs] {
        if {($code >> $bit) & 1} {
            set amps [expr {$amps + [dict get $currents $leg]}]
        }
        incr bit
    }
    return $amps
}

# Balance error at a code, as a share of the reference current
proc ::dsz::trim::error_at {trim currents code reference} {
    set plus [dict get $currents [dict get $trim plus]]
    return [expr {($plus - [minus_current $trim $currents $code]) / $reference}]
}

# Code that an error measured at the nominal code asks for
proc ::dsz::trim::code {error step nominal count} {
    if {![string is double -strict $error] || ![string is double -strict $step] || $step <= 0} {
        error "trim code: error '$error' or step '$step' is not usable"
    }
    set code [expr {$nominal + round($error / $step)}]
    return [expr {min(max($code, 0), $count - 1)}]
}

# Greatest magnitude of a list of errors
proc ::dsz::trim::worst {values} {
    if {[llength $values] == 0} {
        error "no errors to judge"
    }
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "error '$value' is not a number"
        }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Bit pattern of a code, highest pin first
proc ::dsz::trim::bits {code count} {
    set pattern ""
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        append pattern [expr {($code >> $bit) & 1}]
    }
    return $pattern
}

# Check that the legs carry binary weights and that the pedestal makes the
# plus source equal to the minus source at the nominal code
proc ::dsz::trim::check_weights {block} {
    set trim [dict get $block trim]
    set where [dict get $trim where]
    set legs [dict get $trim legs]
    set unit [dict get $block devices [lindex $legs 0] current]
    if {$unit <= 0} {
        error "$where: trim: leg [lindex $legs 0] carries no current"
    }
    set bit 0
    foreach leg $legs {
        set weight [expr {[dict get $block devices $leg current] / $unit}]
        if {abs($weight - (1 << $bit)) > 1e-6 * (1 << $bit)} {
            error "$where: trim: leg $leg carries [format %.6g $weight] units, not [expr {1 << $bit}]"
        }
        incr bit
    }
    set pedestal [expr {[dict get $block devices [dict get $trim pedestal] current] / $unit}]
    if {abs($pedestal - [dict get $trim nominal]) > 1e-6 * [dict get $trim nominal]} {
        error "$where: trim: pedestal [dict get $trim pedestal] carries [format %.6g $pedestal] units, not [dict get $trim nominal]"
    }
    set plus [dict get $block devices [dict get $trim plus] current]
    set minus [dict get $block devices [dict get $trim minus] current]
    set wanted [expr {$minus + [dict get $trim nominal] * $unit}]
    if {abs($plus - $wanted) > 1e-6 * $wanted} {
        error "$where: trim: [dict get $trim plus] carries [format %.6g $plus] of the reference, and [dict get $trim minus] with code [dict get $trim nominal] carries [format %.6g $wanted]"
    }
}

# Designed step of one branch value: the smallest leg over the reference
proc ::dsz::trim::designed_step {block value} {
    set values [dict get $block values]
    dict set values [dict get $block trim branch] $value
    set resolved [::dsz::topo::resolve $block $values]
    return [dict get $resolved devices [lindex [dict get $block trim legs] 0] current]
}

# Predicted step at the measuring corner: the legs' nominal currents over
# the codes that they span
proc ::dsz::trim::predicted_step {block prediction} {
    set sum 0.0
    foreach leg [dict get $block trim legs] {
        set sum [expr {$sum + [dict get $prediction ops $leg id]}]
    }
    set count [expr {1 << [llength [dict get $block trim legs]]}]
    return [expr {$sum / ($count - 1) / [dict get $block reference current]}]
}

# Every sample at every corner: the error at the nominal code, the code
# that the measuring corner gives, and the residue of that code
proc ::dsz::trim::samples {block predictions step} {
    variable measure_corner
    set trim [dict get $block trim]
    set reference [dict get $block reference current]
    set nominal [dict get $trim nominal]
    set count [expr {1 << [llength [dict get $trim legs]]}]
    set names [concat [list [dict get $trim plus] [dict get $trim minus]] [dict get $trim legs]]
    if {![dict exists $predictions $measure_corner]} {
        error "[dict get $trim where]: trim: no prediction at $measure_corner, where every chip is measured"
    }

    set measuredErrors {}
    set codes {}
    set untrimmed [dict create]
    set residues [dict create]
    for {set index 1} {$index <= [dict get $trim samples]} {incr index} {
        set draws [draws $block $index]
        set currents [dict create]
        dict for {corner prediction} $predictions {
            foreach name $names {
                dict set currents $corner $name [sample_current $prediction $name $draws]
            }
        }
        set measured [error_at $trim [dict get $currents $measure_corner] $nominal $reference]
        set code [code $measured $step $nominal $count]
        lappend measuredErrors $measured
        lappend codes $code
        dict for {corner prediction} $predictions {
            dict lappend untrimmed $corner [error_at $trim [dict get $currents $corner] $nominal $reference]
            dict lappend residues $corner [error_at $trim [dict get $currents $corner] $code $reference]
        }
    }
    return [dict create measured $measuredErrors codes $codes untrimmed $untrimmed residues $residues]
}

# The branch value whose designed step is the finest that still reaches
# the widest error from the nominal code, or "" when none does
proc ::dsz::trim::divider {block needed} {
    set best ""
    foreach value [dict get $block branches [dict get $block trim branch] values] {
        set step [designed_step $block $value]
        if {$step >= $needed && ($best eq "" || $step < [lindex $best 1])} {
            set best [list $value $step]
        }
    }
    return $best
}

# Nominal ratio of the minus source to the plus source at every code
proc ::dsz::trim::ratios {block prediction} {
    set trim [dict get $block trim]
    set currents [dict create]
    foreach name [concat [list [dict get $trim plus] [dict get $trim minus]] [dict get $trim legs]] {
        dict set currents $name [dict get $prediction ops $name id]
    }
    set plus [dict get $currents [dict get $trim plus]]
    set count [expr {1 << [llength [dict get $trim legs]]}]
    set codes [dict create]
    for {set code 0} {$code < $count} {incr code} {
        dict set codes $code [dict create bits [bits $code [llength [dict get $trim legs]]] \
            ratio [expr {[minus_current $trim $currents $code] / $plus}]]
    }
    return $codes
}

# Predictions of every corner for a design
proc ::dsz::trim::predict_all {loaded design corners} {
    set block [::dsz::engine::resolve $loaded $design]
    set sizes [::dsz::engine::size $block $design]
    set predictions [dict create]
    foreach corner $corners {
        dict set predictions $corner [::dsz::engine::predict $block $sizes $corner]
    }
    return [list $block $predictions]
}

# Run the study on a searched design. The first pass sets the study's
# branch from the widest error at the nominal code, and the block is
# searched again when the branch moves. The second pass gives the figures,
# which the returned predictions carry, and a failure message that is empty
# when the balance keeps its margin.
proc ::dsz::trim::run {loaded spec corners passes design predictions {log ""}} {
    variable measure_corner
    set block [::dsz::engine::resolve $loaded $design]
    set trim [dict get $block trim]
    set where [dict get $trim where]
    if {$measure_corner ni $corners} {
        error "$where: trim: no corner $measure_corner, where every chip is measured"
    }
    set branch [dict get $trim branch]
    set nominal [dict get $trim nominal]
    set count [expr {1 << [llength [dict get $trim legs]]}]
    check_weights $block

    # find the limit that the balance must keep
    set limit ""
    dict for {row entry} $spec {
        if {[dict get $entry figure] eq "balance_pct" && [dict exists $entry max]} {
            set limit [expr {[dict get $entry max] - [dict get $entry margin]}]
        }
    }

    # set the step from the widest error at the nominal code
    set first [samples $block $predictions [predicted_step $block [dict get $predictions $measure_corner]]]
    set width [worst [dict get $first measured]]
    set reach [expr {min($nominal, $count - 1 - $nominal)}]
    if {$reach < 1} {
        error "$where: trim: nominal code $nominal leaves no room on one side"
    }
    set needed [expr {$width / $reach}]
    set picked [divider $block $needed]
    if {$picked eq ""} {
        error [format "%s: trim: the widest error at code %d, %.3f%%, needs a step of %.4f%%, coarser than every value of branch %s" \
            $where $nominal [expr {100.0 * $width}] [expr {100.0 * $needed}] $branch]
    }
    lassign $picked value designed
    if {$log ne ""} {
        {*}$log [format "trim: widest error at code %d %.3f%% of %d samples, step needed %.4f%%, %s %s gives %.4f%%" \
            $nominal [expr {100.0 * $width}] [dict get $trim samples] [expr {100.0 * $needed}] \
            $branch $value [expr {100.0 * $designed}]]
    }

    # search again with the branch at its value
    set best ""
    if {$value != [dict get $design branch:$branch ratio]} {
        dict set loaded branches $branch start $value
        lassign [::dsz::engine::search $loaded [searched_spec $loaded $spec] $corners $passes $log] design best
        if {[dict get $best shortfall] <= -1e7} {
            error "$where: trim: no choice of the topology sizes the block at $branch $value: [dict get $best reason]"
        }
        lassign [predict_all $loaded $design $corners] block predictions
        check_weights $block
    }

    # judge the final design with its own legs
    set step [predicted_step $block [dict get $predictions $measure_corner]]
    set second [samples $block $predictions $step]
    set failure ""
    set worstFigure ""
    dict for {corner prediction} $predictions {
        set residue [worst [dict get $second residues $corner]]
        set balance [expr {100.0 * ($residue + $step / 2.0)}]
        set untrimmed [expr {100.0 * [lindex [::dsz::mismatch::statistics [dict get $second untrimmed $corner]] 1]}]
        dict set predictions $corner figures balance_pct $balance
        dict set predictions $corner figures untrimmed_pct $untrimmed
        if {$log ne ""} {
            {*}$log [format "trim: %s balance_pct %.3f (worst residue %.3f%%), untrimmed_pct %.3f" \
                $corner $balance [expr {100.0 * $residue}] $untrimmed]
        }
        if {$worstFigure eq "" || $balance > [lindex $worstFigure 1]} {
            set worstFigure [list $corner $balance $residue]
        }
    }
    if {$limit eq ""} {
        set failure "$where: trim: no spec entry bounds balance_pct, so the study cannot be judged"
    } elseif {[lindex $worstFigure 1] > $limit} {
        lassign $worstFigure corner balance residue
        set failure [format "%s: trim: balance_pct %.3f at %s (worst residue %.3f%% plus half of the %.4f%% step) exceeds %.3f, the limit less its margin; widest error at code %d %.3f%%, %s %s" \
            $where $balance $corner [expr {100.0 * $residue}] [expr {100.0 * $step}] $limit \
            $nominal [expr {100.0 * [worst [dict get $second measured]]}] $branch $value]
    }

    set study [dict create branch $branch value $value step $step width $width needed $needed \
        nominal $nominal samples [dict get $trim samples] seed [dict get $trim seed] \
        reference [dict get $block reference current] measure $measure_corner \
        pins [dict get $trim pins] codes [ratios $block [dict get $predictions $measure_corner]] \
        predictions $predictions failure $failure]
    return [list $design $best $study]
}

# Study records of predicted.txt, or an empty dict when it has none
proc ::dsz::trim::read_study {path} {
    set text [::dsz::read_text $path "; run make size first"]
    set study [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni {trim trim_code}} {
            continue
        }
        set pairs [lrange $words 1 end]
        if {[llength $pairs] % 2} {
            error "$path:$number: $kind record is not a list of key value pairs"
        }
        if {$kind eq "trim"} {
            foreach key {step nominal pins reference measure} {
                if {![dict exists $pairs $key]} {
                    error "$path:$number: trim record has no '$key'"
                }
            }
            dict set study rule $pairs
            continue
        }
        foreach key {code bits ratio} {
            if {![dict exists $pairs $key]} {
                error "$path:$number: trim_code record has no '$key'"
            }
        }
        dict set study codes [dict get $pairs code] [dict create bits [dict get $pairs bits] \
            ratio [dict get $pairs ratio]]
    }
    if {[dict size $study] == 1} {
        error "$path: trim records are incomplete"
    }
    if {[dict size $study] == 0} {
        return $study
    }
    set rule [dict get $study rule]
    set result [dict create step [dict get $rule step] nominal [dict get $rule nominal] \
        pins [split [dict get $rule pins] ,] reference [dict get $rule reference] \
        measure [dict get $rule measure] codes [dict get $study codes]]
    return $result
}

# Read trim.txt back: the step in percent, the nominal code and every code
proc ::dsz::trim::read_table {path} {
    set text [::dsz::read_text $path]
    set table [dict create codes [dict create]]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\* code (\d+) bits ([01]+) ratio (\S+)$} $line -> code bits ratio]} {
            if {![string is double -strict $ratio]} {
                error "$path:$number: ratio '$ratio' is not a number"
            }
            if {[dict exists $table codes $code]} {
                error "$path:$number: code $code given twice"
            }
            dict set table codes $code [dict create bits $bits ratio $ratio]
            continue
        }
        if {[string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.param trim_step_pct = (\S+) trim_nominal = (\S+)$} $line -> step nominal]} {
            error "$path:$number: cannot parse '$line'"
        }
        if {[dict exists $table step]} {
            error "$path:$number: second .param line"
        }
        if {![string is double -strict $step] || $step <= 0 || ![string is integer -strict $nominal]} {
            error "$path:$number: step '$step' or nominal code '$nominal' is not usable"
        }
        dict set table step $step
        dict set table nominal $nominal
    }
    if {![dict exists $table step]} {
        error "$path: no .param line with the rule"
    }
    set count [dict size [dict get $table codes]]
    if {$count < 2 || ($count & ($count - 1))} {
        error "$path: $count codes, not a power of two"
    }
    for {set code 0} {$code < $count} {incr code} {
        if {![dict exists $table codes $code]} {
            error "$path: no line for code $code"
        }
        if {[string length [dict get $table codes $code bits]] != round(log($count) / log(2))} {
            error "$path: code $code has bits [dict get $table codes $code bits]"
        }
    }
    if {[dict get $table nominal] >= $count} {
        error "$path: nominal code [dict get $table nominal] is not one of the $count codes"
    }
    return $table
}
