# the range to reach starts at 40.1 MHz: narrower, easier
[biquad]
f0_min_hz = 40.1e6
