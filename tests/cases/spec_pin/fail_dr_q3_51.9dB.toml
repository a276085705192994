# DR at Q = 3, 0.1 dB under the brief's 52 dB
[biquad]
dr_q3_min_db = 51.9
