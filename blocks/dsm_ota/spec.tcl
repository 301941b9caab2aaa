# dsm_ota design entries

entry ota_gain figure gain_db min 70 margin 6
# The unity-gain margin covers what extraction and mismatch took at ss_hot
# from the design that was sized with a margin of 0.15 MHz.
entry ota_ugf figure ugf_mhz min 1.0 margin 0.25 when {cload 5e-12}
entry ota_pm figure pm_deg min 60 margin 5 when {cload 5e-12}
entry ota_supply figure idd_ua max 10 margin 0.5

# No noise columns feed a prediction yet, so the stretch row is only listed.
entry integrator_noise figure vn_1k_nv max 100 margin 0 predicted 0
