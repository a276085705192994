# ripple window 0.5 +- 0.21 dB: wider
[cascade]
ripple_tol_db = 0.21
