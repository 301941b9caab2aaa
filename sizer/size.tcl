# Size one block from its spec, topology and tables

source [file join [file dirname [info script]] dsz.tcl]

proc usage {} {
    puts stderr "usage: tclsh sizer/size.tcl BLOCK \[--tables DIR\] \[--out DIR\] \[--limits FILE\] \[--blocks DIR\] \[--spec FILE\] \[--pending FILE\] \[--passes N\]"
    exit 2
}

# read the command line
set block_name [lindex $argv 0]
if {$block_name eq "" || [string match -* $block_name]} {
    usage
}
set out build
set limits_path signoff/channel.limits.toml
set blocks blocks
set passes 8
set spec_path ""
set pending_path signoff/pending
foreach {option value} [lrange $argv 1 end] {
    switch -- $option {
        --spec { set spec_path $value }
        --pending { set pending_path $value }
        --tables { set ::dsz::engine::tabledir $value }
        --out { set out $value }
        --limits { set limits_path $value }
        --blocks { set blocks $value }
        --passes { set passes $value }
        default { usage }
    }
}
if {![string is integer -strict $passes] || $passes < 1} {
    usage
}

if {[catch {
    # read the inputs
    if {$spec_path eq ""} {
        set spec_path [file join $blocks $block_name spec.tcl]
    }
    set block [::dsz::topo::load [file join $blocks $block_name topology.tcl]]
    set spec [::dsz::topo::load_spec $spec_path]
    set limits [::dsz::toml::read $limits_path]
    set problems [::dsz::topo::check_spec $spec $limits $block_name]
    lappend problems {*}[::dsz::topo::check_conditions $block $spec]
    if {[llength $problems]} {
        error [join $problems \n]
    }
    dict set block conditions [::dsz::topo::conditions $spec]
    set pending [::dsz::topo::read_pending $pending_path]
    set binding [::dsz::topo::binding_rows $limits $block_name]

    # Stretch rows are predicted and printed, and the search leaves them
    # out, so that it spends no current on a goal that does not bind.
    dict for {row entry} $spec {
        dict set spec $row stretch [expr {$row ni $binding}]
    }
    set corners {}
    foreach corner [::dsz::toml::array $limits corner] {
        lappend corners [dict get $corner name]
    }
    set ::dsz::engine::sizing_corners $corners
    ::dsz::engine::check_stacks $block
    ::dsz::say "size $block_name: [llength [dict get $block order]] devices, corners [join $corners {, }]"

    # search the choices
    set searched [::dsz::trim::searched_spec $block $spec]
    lassign [::dsz::engine::search $block $searched $corners $passes ::dsz::say] design best
    if {[dict get $best shortfall] <= -1e7} {
        error "no choice of the topology sizes the block: [dict get $best reason]"
    }
    set loaded $block
    set block [::dsz::engine::resolve $loaded $design]
    set sizes [::dsz::engine::size $block $design]
    set predictions [dict create]
    foreach corner $corners {
        dict set predictions $corner [::dsz::engine::predict $block $sizes $corner]
    }

    # run the trim study, which may search again at its own branch value
    set study {}
    if {[dict size [dict get $block trim]]} {
        lassign [::dsz::trim::run $loaded $spec $corners $passes $design $predictions ::dsz::say] \
            design searchedAgain study
        if {$searchedAgain ne ""} {
            set best $searchedAgain
        }
        set block [::dsz::engine::resolve $loaded $design]
        set sizes [::dsz::engine::size $block $design]
        set predictions [dict get $study predictions]
    }
    set verdicts [::dsz::output::verdicts $spec $predictions]

    # write into a temporary folder, then move in
    set final [file join $out $block_name]
    set temporary [file join $out .$block_name.size]
    file delete -force $temporary
    file mkdir $temporary
    set supply [::dsz::engine::supply_current $block $sizes]
    ::dsz::output::predicted [file join $temporary predicted.txt] $block $spec $sizes $predictions $verdicts $supply $study
    ::dsz::output::sizes [file join $temporary sizes.tcl] $block $sizes
    ::dsz::commit $temporary $final

    # report every entry, misses first
    set misses 0
    set stopping {}
    foreach verdict $verdicts {
        if {[dict get $verdict verdict] ne "miss"} {
            continue
        }
        incr misses
        set row [dict get $verdict row]
        set note ""
        if {[dict get $spec $row stretch]} {
            set note " (stretch)"
        } elseif {[::dsz::topo::pending_holds $pending spec:$row]} {
            set note " (pending)"
        } else {
            lappend stopping $row
        }
        ::dsz::say "miss: $row [dict get $verdict figure] = [format %.4g [dict get $verdict value]] at [dict get $verdict corner]$note"
    }
    dict for {corner result} $predictions {
        dict for {name pair} [dict get $result requires] {
            lassign $pair left right
            if {$left < $right} {
                incr misses
                lappend stopping $name
                ::dsz::say "miss: require $name [format %.4g $left] < [format %.4g $right] at $corner"
            }
        }
    }
    foreach verdict $verdicts {
        if {[dict get $verdict verdict] eq "unpredicted"} {
            ::dsz::say "not predicted: [dict get $verdict row] [dict get $verdict figure]"
        }
    }
    ::dsz::say [format "size %s: worst design margin %.3f (%s), supply %.3f uA, %d predicted misses, outputs in %s" \
        $block_name [dict get $best worst] [dict get $best reason] \
        [expr {$supply * 1e6}] $misses $final]
    set stopping [lsort -unique $stopping]
    if {[llength $study] && [dict get $study failure] ne ""} {
        error [dict get $study failure]
    }
    if {[llength $stopping]} {
        error "stopped by predicted misses of [join $stopping {, }], which $pending_path does not hold"
    }
} message]} {
    puts stderr "size $block_name: $message"
    exit 1
}
