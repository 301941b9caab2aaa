# dsm_ota retargeted to 2 MHz into 10 pF

entry ota_gain figure gain_db min 70 margin 6
entry ota_ugf figure ugf_mhz min 2.0 margin 0.3 when {cload 10e-12}
entry ota_pm figure pm_deg min 60 margin 5 when {cload 10e-12}
entry ota_supply figure idd_ua max 40 margin 2
entry integrator_noise figure vn_1k_nv max 100 margin 0 predicted 0
