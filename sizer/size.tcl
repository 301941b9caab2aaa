# Size one block from its spec, topology and tables

source [file join [file dirname [info script]] dsz.tcl]

proc usage {} {
    puts stderr "usage: tclsh sizer/size.tcl BLOCK \[--tables DIR\] \[--out DIR\] \[--limits FILE\] \[--blocks DIR\] \[--passes N\]"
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
set passes 3
foreach {option value} [lrange $argv 1 end] {
    switch -- $option {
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
    set block [::dsz::topo::load [file join $blocks $block_name topology.tcl]]
    set spec [::dsz::topo::load_spec [file join $blocks $block_name spec.tcl]]
    set limits [::dsz::toml::read $limits_path]
    set problems [::dsz::topo::check_spec $spec $limits $block_name]
    if {[llength $problems]} {
        error [join $problems \n]
    }
    set corners {}
    foreach corner [::dsz::toml::array $limits corner] {
        lappend corners [dict get $corner name]
    }
    set ::dsz::engine::sizing_corners $corners
    ::dsz::say "size $block_name: [llength [dict get $block order]] devices, corners [join $corners {, }]"

    # search the choices
    lassign [::dsz::engine::search $block $spec $corners $passes ::dsz::say] design best
    if {[lindex $best 0] <= -1e7} {
        error "no choice of the topology sizes the block: [lindex $best 3]"
    }
    set sizes [::dsz::engine::size $block $design]
    set predictions [dict create]
    foreach corner $corners {
        dict set predictions $corner [::dsz::engine::predict $block $sizes $corner]
    }
    set verdicts [::dsz::output::verdicts $spec $predictions]

    # write into a temporary folder, then move in
    set final [file join $out $block_name]
    set temporary [file join $out .$block_name.size]
    file delete -force $temporary
    file mkdir $temporary
    ::dsz::output::predicted [file join $temporary predicted.txt] $block $spec $sizes $predictions $verdicts
    ::dsz::output::sizes [file join $temporary sizes.tcl] $block $sizes
    ::dsz::commit $temporary $final

    # report every entry, misses first
    set misses 0
    foreach verdict $verdicts {
        if {[dict get $verdict verdict] eq "miss"} {
            incr misses
            ::dsz::say "miss: [dict get $verdict row] [dict get $verdict figure] = [format %.4g [dict get $verdict value]] at [dict get $verdict corner]"
        }
    }
    foreach verdict $verdicts {
        if {[dict get $verdict verdict] eq "unpredicted"} {
            ::dsz::say "not predicted: [dict get $verdict row] [dict get $verdict figure]"
        }
    }
    ::dsz::say "size $block_name: worst design margin [format %.3f [lindex $best 1]] ([lindex $best 3]), $misses predicted misses, outputs in $final"
} message]} {
    puts stderr "size $block_name: $message"
    exit 1
}
