[[item]]
id = "deliv.made_up"
kind = "deliverable"
text = "an artefact nobody made"
proof = ["views/biquad/nokit_made_up.json"]

