# Write the sized netlist, trim table and layout script of one block

source [file join [file dirname [info script]] dsz.tcl]

set block_name [lindex $argv 0]
set out build
set blocks blocks
foreach {option value} [lrange $argv 1 end] {
    switch -- $option {
        --out { set out $value }
        --blocks { set blocks $value }
        default { set block_name "" }
    }
}
if {$block_name eq "" || [string match -* $block_name] || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh sizer/write.tcl BLOCK \[--out DIR\] \[--blocks DIR\]"
    exit 2
}

if {[catch {
    set block [::dsz::topo::load [file join $blocks $block_name topology.tcl]]
    set final [file join $out $block_name]
    set sizes [::dsz::output::read_sizes [file join $final sizes.tcl]]
    foreach name [dict get $block order] {
        if {![dict exists $sizes $name]} {
            error "[file join $final sizes.tcl]: no size for device $name"
        }
    }

    # write into a temporary folder, then move in
    set temporary [file join $out .$block_name.write]
    file delete -force $temporary
    file mkdir $temporary
    ::dsz::output::netlist [file join $temporary $block_name.spice] $block $sizes
    set study {}
    if {[dict size [dict get $block trim]]} {
        set study [::dsz::trim::read_study [file join $final predicted.txt]]
        if {![dict size $study]} {
            error "[file join $final predicted.txt]: no trim records; run make size first"
        }
    }
    ::dsz::output::trim [file join $temporary trim.txt] $block $study
    ::dsz::layout::write [file join $temporary layout.tcl] $block_name \
        [dict get $block ports] [::dsz::output::layout_devices $block $sizes] \
        [::dsz::output::layout_rows $block $sizes]
    ::dsz::commit $temporary $final
    ::dsz::say "write $block_name: netlist, trim table and layout script in $final"
} message]} {
    puts stderr "write $block_name: $message"
    exit 1
}
