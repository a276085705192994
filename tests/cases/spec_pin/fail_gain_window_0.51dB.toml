# the gain window widened to +-0.51 dB
[biquad]
gain_min_db = -0.51
gain_max_db = 0.51
