# Milestone 1's eased DR at Q = 3
[biquad]
dr_q3_min_db = 46.0
