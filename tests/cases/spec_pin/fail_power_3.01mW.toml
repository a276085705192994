# power ceiling raised to 3.01 mW
[biquad]
power_max_w = 3.01e-3
