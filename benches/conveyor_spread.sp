* dsm_conveyor operating point fixture for the mismatch check

* One copy of the conveyor at zero electrode current, sense joined to iin
* and out held at vcm. With iin open, MCN carries exactly MSK1's current
* and MCP the rest of MSRC's, so both follow the sizer's flows.
.subckt conveyor_spread_fixture vdd vss
Ibias vdd ibias 0.5u
Xdut vdd vss ibias iin iin out vcm dsm_conveyor
Vcm vcm vss 1.1
Vout out vcm 0
.ends conveyor_spread_fixture
