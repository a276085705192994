# a limit that is not a number never passes
[biquad]
power_max_w = "3 mW"
