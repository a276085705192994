"""Bench runners: they write the inputs of a committed ngspice deck into a run folder, run it,
and read its structured output (measure files, data files). Fits and searches live beside them."""
