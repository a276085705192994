[[item]]
id = "deliv.spec_pin"
kind = "deliverable"
text = "the spec pin (its proofs exist)"
proof = ["spec/brief.toml", "tests/test_spec.py::test_limits_are_pinned_to_the_brief"]

[[item]]
id = "fig.made_up"
kind = "figure"
text = "a figure with no bench"
keys = ["biquad.mc_gain_spread_3sigma_db"]
proof = ["tests/test_mc.py::test_nokit_gate"]

