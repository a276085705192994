# 3 sigma MC gain spread ceiling raised to 0.51 dB
[biquad]
mc_gain_spread_3sigma_db = 0.51
