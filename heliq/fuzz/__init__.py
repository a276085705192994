"""Sign-off fuzz: random valid parameter sets of every layout primitive, drawn and signed off in arrays.

gen.REGISTRY holds one entry per primitive (params class, sampler, cell function); run.sign_off()
checks a list of cells; report.write_report() writes views/fuzz/fuzz.md and fuzz.json.
"""
from .run import SetResult, params_from_dict, params_to_dict, sign_off  # noqa: F401
