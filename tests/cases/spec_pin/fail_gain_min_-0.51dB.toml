# the gain window's low side at -0.51 dB
[biquad]
gain_min_db = -0.51
