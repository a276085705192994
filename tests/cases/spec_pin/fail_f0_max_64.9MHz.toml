# the range to reach ends at 64.9 MHz: narrower than 40-65, easier
[biquad]
f0_max_hz = 64.9e6
