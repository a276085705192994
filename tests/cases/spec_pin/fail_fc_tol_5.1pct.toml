# -3 dB window 50 MHz +- 5.1 %: wider
[cascade]
fc_tol = 0.051
