# the Q range to reach ends at 2.99: narrower, easier
[biquad]
q_max = 2.99
