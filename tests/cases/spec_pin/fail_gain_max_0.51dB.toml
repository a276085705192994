# the gain window's high side at +0.51 dB
[biquad]
gain_max_db = 0.51
