# -3 dB window moved to 49.9 MHz +- 5 %: its low side 47.405 MHz is eased
[cascade]
fc_hz = 49.9e6
