# dsm_ota retargeted to 7.5 uA of supply for a slower integrator

entry ota_gain figure gain_db min 70 margin 6
entry ota_ugf figure ugf_mhz min 0.8 margin 0.12 when {cload 5e-12}
entry ota_pm figure pm_deg min 60 margin 5 when {cload 5e-12}
entry ota_supply figure idd_ua max 7.5 margin 0.25
entry integrator_noise figure vn_1k_nv max 100 margin 0 predicted 0
