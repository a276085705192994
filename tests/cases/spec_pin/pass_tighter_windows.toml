# gain +-0.4 dB, ripple 0.45 +- 0.1 dB, -3 dB 50.5 MHz +- 3 %: all inside the brief's windows
[biquad]
gain_min_db = -0.4
gain_max_db = 0.4
power_max_w = 2.9e-3
mc_gain_spread_3sigma_db = 0.4
[cascade]
ripple_db = 0.45
ripple_tol_db = 0.1
fc_hz = 50.5e6
fc_tol = 0.03
