# dsm_ota retargeted to 7.5 uA of supply for a slower integrator
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.3
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 125

[[spec]]
name = "ota_gain"
figure = "ota_ac.gain_db"
cell = "dsm_ota"
min = 70
unit = "dB"
about = "OTA DC gain"

[[spec]]
name = "ota_ugf"
figure = "ota_ac.ugf_mhz"
cell = "dsm_ota"
min = 0.8
unit = "MHz"
about = "OTA unity-gain frequency, 5 pF load"

[[spec]]
name = "ota_pm"
figure = "ota_ac.pm_deg"
cell = "dsm_ota"
min = 60
unit = "deg"
about = "OTA phase margin, 5 pF load"

[[spec]]
name = "ota_supply"
figure = "ota_op.idd_ua"
cell = "dsm_ota"
max = 7.5
unit = "uA"
about = "OTA supply current, bias input included"

[[spec]]
name = "integrator_noise"
figure = "ota_noise.vn_1k_nv"
cell = "dsm_ota"
stretch = true
max = 100
unit = "nV/rtHz"
about = "integrator input-referred noise density at 1 kHz"

