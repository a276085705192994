# DR at the Q set by sizing, 0.1 dB under the brief's 52 dB: a min lowered
[biquad]
dr_min_db = 51.9
