# the area stretch raised to 0.031 mm2
[biquad]
area_stretch_mm2 = 0.031
