[[item]]
id = "deliv.spec_pin"
kind = "deliverable"
text = "the spec pin (its proofs exist)"
proof = ["spec/brief.toml", "tests/test_spec.py::test_limits_are_pinned_to_the_brief"]

[[item]]
id = "stretch.built_made_up"
kind = "stretch"
text = "a stretch whose proofs exist (reached)"
keys = ["biquad.dr_stretch_db"]
proof = ["spec/brief.toml", "tests/test_spec.py::test_limits_are_pinned_to_the_brief"]

