* dsm_ota operating point fixture for the mismatch check

* One copy of the OTA with out held at vmid and both inputs at vcm, as in
* ota_op. The check places many copies of this fixture in one deck, and each
* copy draws its own threshold shifts.
.subckt ota_spread_fixture vdd vss
Ibias vdd ibias 0.5u
Xdut vdd vss ibias inp inn out chop dsm_ota
Vchop chop vss 0
Vinp inp vss 1.1
Vshift out inn 0.55
.ends ota_spread_fixture
