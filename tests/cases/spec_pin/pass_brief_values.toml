# every bound limit at the brief's own value
[biquad]
f0_min_hz = 40e6
f0_max_hz = 65e6
q_min = 0.7
q_max = 3.0
dr_min_db = 52.0
dr_q3_min_db = 52.0
dr_stretch_db = 58.0
gain_min_db = -0.5
gain_max_db = 0.5
mc_gain_spread_3sigma_db = 0.5
power_max_w = 3e-3
area_stretch_mm2 = 0.03
[cascade]
ripple_db = 0.5
ripple_tol_db = 0.2
fc_hz = 50e6
fc_tol = 0.05
