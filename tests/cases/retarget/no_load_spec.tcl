# dsm_ota without the load that its unity-gain and phase-margin figures read
entry ota_gain figure gain_db min 70 margin 6
entry ota_ugf figure ugf_mhz min 1.0 margin 0.15
entry ota_pm figure pm_deg min 60 margin 5
entry ota_supply figure idd_ua max 10 margin 0.5
entry integrator_noise figure vn_1k_nv max 100 margin 0 predicted 0
