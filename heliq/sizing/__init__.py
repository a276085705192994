"""Sizing from Wu & Hsu's design equations with SKY130 device data from ngspice.

paper      eqs. (2)-(4), (9)-(22) of the paper, SI units
chebyshev  Chebyshev type I cascades as (f0, Q) sections, from scipy's poles
oppoint    per-transistor op points from ngspice and the paper's node sums (C2..C6, gm1, Gm3, Gm5)
devices    gm/Id tables (make devices) and a lookup: W, Id and capacitances for a target gm
"""
