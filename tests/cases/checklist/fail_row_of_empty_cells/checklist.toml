[[item]]
id = "deliv.spec_pin"
kind = "deliverable"
text = "the spec pin (its proofs exist)"
proof = ["spec/brief.toml", "tests/test_spec.py::test_limits_are_pinned_to_the_brief"]

