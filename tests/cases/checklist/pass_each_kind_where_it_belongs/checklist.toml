[[item]]
id = "deliv.spec_pin"
kind = "deliverable"
text = "the spec pin (its proofs exist)"
proof = ["spec/brief.toml", "tests/test_spec.py::test_limits_are_pinned_to_the_brief"]
[[item]]
id = "deliv.made_up"
kind = "deliverable"
text = "an artefact nobody made, listed"
proof = ["views/biquad/nokit_made_up.json"]

[[item]]
id = "fig.dr_made_up"
kind = "figure"
text = "a built figure item, measured short"
keys = ["biquad.dr_min_db"]
proof = ["views/biquad/q_tuning.json", "tests/test_qtuning.py::test_gate_at_its_edges"]

[[item]]
id = "stretch.made_up"
kind = "stretch"
text = "a stretch never reached, listed"
keys = ["biquad.dr_stretch_db"]
proof = ["tests/test_qtuning.py::test_nokit_stretch_reached"]
