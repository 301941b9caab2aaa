# Header of the benchmark's .op deck at tt

source [file join [file dirname [info script]] .. .. sizer check_predict.tcl]

lassign $argv block scratch run
set corners [::dsz::check::read_corners [file join $::dsz::check::root signoff channel.limits.toml]]
set corner [lindex [::dsz::check::pick_corners $corners tt] 0]
set prediction [::dsz::check::read_predicted [file join $scratch $block predicted.txt]]
::dsz::check::write_header [file join $run header.spice] $block $corner [::dsz::common::kit_library] \
    [file join $scratch $block $block.spice] {} [dict get $prediction conditions]
