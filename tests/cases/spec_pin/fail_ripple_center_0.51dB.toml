# ripple window moved to 0.51 +- 0.2: its high side 0.71 dB is eased
[cascade]
ripple_db = 0.51
