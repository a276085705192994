# the ranges to reach widened: stricter
[biquad]
f0_min_hz = 39e6
f0_max_hz = 66e6
q_min = 0.6
q_max = 3.2
