# a tighter DR at every Q setting
[biquad]
dr_min_db = 53.0
dr_q3_min_db = 53.0
