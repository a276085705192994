# a stretch figure is never eased either
[biquad]
dr_stretch_db = 57.9
