# Differential pair with diode loads, both as centroid groups

set ports {vdd vss inp inn outp outn bias}

set devices {
    {name MT type nfet L 1 wf 2 nf 2 d tail g bias s vss b vss}
    {name MA type nfet L 1 wf 2 nf 2 d outn g inp s tail b vss}
    {name MB type nfet L 1 wf 2 nf 2 d outp g inn s tail b vss}
    {name MLA type pfet L 1 wf 2 nf 2 d outn g outn s vdd b vdd}
    {name MLB type pfet L 1 wf 2 nf 2 d outp g outp s vdd b vdd}
}

set rows {
    {type nfet devices {MT MA MB} centroid {MA MB}}
    {type pfet devices {MLA MLB} centroid {MLA MLB}}
}
