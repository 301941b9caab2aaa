# NMOS and PMOS mirrors of series-stack units, interdigitated

set ports {vdd vss ibias out1 out2}

# Units are listed drain to source, as the netlist writer emits them
set devices {
    {name MA_1 type nfet L 4 wf 1 nf 2 d ibias g ibias s MA_n1 b vss device MA}
    {name MA_2 type nfet L 4 wf 1 nf 2 d MA_n1 g ibias s MA_n2 b vss device MA}
    {name MA_3 type nfet L 4 wf 1 nf 2 d MA_n2 g ibias s vss b vss device MA}
    {name MB_1 type nfet L 4 wf 1 nf 2 d out1 g ibias s MB_n1 b vss device MB}
    {name MB_2 type nfet L 4 wf 1 nf 2 d MB_n1 g ibias s MB_n2 b vss device MB}
    {name MB_3 type nfet L 4 wf 1 nf 2 d MB_n2 g ibias s vss b vss device MB}
    {name MC_1 type nfet L 4 wf 1 nf 1 d pgate g ibias s MC_n1 b vss device MC}
    {name MC_2 type nfet L 4 wf 1 nf 1 d MC_n1 g ibias s MC_n2 b vss device MC}
    {name MC_3 type nfet L 4 wf 1 nf 1 d MC_n2 g ibias s vss b vss device MC}
    {name MP0_1 type pfet L 2 wf 2 nf 1 d pgate g pgate s MP0_n1 b vdd device MP0}
    {name MP0_2 type pfet L 2 wf 2 nf 1 d MP0_n1 g pgate s vdd b vdd device MP0}
    {name MP1_1 type pfet L 2 wf 2 nf 3 d out2 g pgate s MP1_n1 b vdd device MP1}
    {name MP1_2 type pfet L 2 wf 2 nf 3 d MP1_n1 g pgate s vdd b vdd device MP1}
}

set rows {
    {type nfet devices {MA_1 MA_2 MA_3 MB_1 MB_2 MB_3 MC_1 MC_2 MC_3} interdigitate {MA MB MC}}
    {type pfet devices {MP0_1 MP0_2 MP1_1 MP1_2} interdigitate {MP0 MP1}}
}
