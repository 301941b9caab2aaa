# OTA placeholder devices and rows

set ports {vdd vss ibias inp inn out}

set devices {
    {name MTAIL type pfet L 2 wf 2  nf 22 d tail  g vbp   s vdd  b vdd}
    {name M1    type pfet L 1 wf 10 nf 7  d fl    g inp   s tail b vdd}
    {name M2    type pfet L 1 wf 10 nf 7  d fr    g inn   s tail b vdd}
    {name MS1   type nfet L 2 wf 2  nf 15 d fl    g ibias s vss  b vss}
    {name MS2   type nfet L 2 wf 2  nf 15 d fr    g ibias s vss  b vss}
    {name MC1   type nfet L 1 wf 2  nf 2  d xl    g vbnc  s fl   b vss}
    {name MC2   type nfet L 1 wf 2  nf 2  d out   g vbnc  s fr   b vss}
    {name MP1   type pfet L 2 wf 2  nf 2  d pl    g xl    s vdd  b vdd}
    {name MP2   type pfet L 2 wf 2  nf 2  d pr    g xl    s vdd  b vdd}
    {name MPC1  type pfet L 1 wf 2  nf 2  d xl    g vbpc  s pl   b vdd}
    {name MPC2  type pfet L 1 wf 2  nf 2  d out   g vbpc  s pr   b vdd}
    {name MB1   type nfet L 2 wf 2  nf 2  d ibias g ibias s vss  b vss}
    {name MB2   type nfet L 2 wf 2  nf 1  d vbp   g ibias s vss  b vss}
    {name MB6   type nfet L 2 wf 2  nf 1  d vbpc  g ibias s vss  b vss}
    {name MB3   type pfet L 2 wf 2  nf 1  d vbp   g vbp   s vdd  b vdd}
    {name MB4   type pfet L 2 wf 2  nf 1  d vbnc  g vbp   s vdd  b vdd}
    {name MB5   type nfet L 8 wf 1  nf 1  d vbnc  g vbnc  s vss  b vss}
    {name MB7   type pfet L 8 wf 1  nf 1  d vbpc  g vbpc  s vdd  b vdd}
}

set rows {
    {type nfet devices {MB5 MB1 MS1 MS2 MB2 MB6}}
    {type nfet devices {MC1 MC2}}
    {type pfet devices {M1 MTAIL M2}}
    {type pfet devices {MB7 MP1 MPC1 MPC2 MP2 MB3 MB4}}
}

# Write and run the layout script when called directly
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    source [file join $root sizer layout.tcl]
    set script [file join $root build ota_placeholder layout.tcl]
    puts "writing $script"
    ::dsz::layout::write $script dsm_ota $ports $devices $rows
    puts "running magic"
    set elapsed [::dsz::layout::run $script dsm_ota $root]
    puts [format "magic took %.1f s" [expr {$elapsed / 1000.0}]]
    set lef [open [file join $root build lef dsm_ota.lef]]
    set text [read $lef]
    close $lef
    if {[regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $text -> width height]} {
        puts "cell is $width um by $height um"
    }
    puts "wrote build/gds/dsm_ota.gds and build/lef/dsm_ota.lef"
}
