[[item]]
id = "deliv.spec_pin"
kind = "deliverable"
text = "the spec pin (its proofs exist)"
proof = ["spec/brief.toml", "tests/test_spec.py::test_limits_are_pinned_to_the_brief"]
[[item]]
id = "deliv.made_up_test"
kind = "deliverable"
text = "a test nobody wrote, in a file that exists, claimed built (no row)"
proof = ["tests/test_spec.py::test_nokit_made_up"]
