# the Q range to reach starts at 0.71: narrower, easier
[biquad]
q_min = 0.71
