# Sign-off fuzz

Random valid parameter sets per layout primitive (fixed seed), each drawn and checked: KLayout kit DRC,
Magic DRC, NPC, via redundancy, latch-up, LVS. Written by `make fuzz` (`python -m heliq fuzz`).

| primitive | seed | sets tried | rejected at construction | clean | failed | area min / median / max, um^2 | largest set: latch-up farthest n / p, um |
|---|---|---|---|---|---|---|---|
| gm_stage | 20261216 | 100 | 49 | 100 | 0 | 492.0 / 13849.1 / 89702.9 | gm_stage_094 (89702.9 um^2): 10.52 / 13.28 |
| mim | 20261216 | 100 | 0 | 100 | 0 | 8.4 / 77.6 / 789.4 | mim_017 (789.4 um^2): no such diffusion / no such diffusion |
| tap | 20261216 | 100 | 0 | 100 | 0 | 0.6 / 11.4 / 609.1 | tap_050 (609.1 um^2): no such diffusion / no such diffusion |
| mos | 20261216 | 100 | 9 | 100 | 0 | 8.2 / 372.2 / 29118.9 | mos_000 (29118.9 um^2): no such diffusion / 13.75 |
| pair | 20261216 | 100 | 72 | 100 | 0 | 25.4 / 373.2 / 38201.0 | pair_001 (38201 um^2): 9.93 / no such diffusion |
| ring | 20261216 | 100 | 12 | 100 | 0 | 118.0 / 2725.9 / 53650.8 | ring_051 (53650.8 um^2): no such diffusion / 13.31 |

## gm_stage

Rejected at construction, most often: nf at l makes a # um row: legal range is #..# fingers at this length (at most # um; split the device) (49).

Every set clean.

## mim

Every set clean.

## tap

Every set clean.

## mos

Rejected at construction, most often: nf at l makes a # um row: legal range is #..# fingers at this length (at most # um; split the device) (9).

Every set clean.

## pair

Rejected at construction, most often: l with n_dummy: one unit and the dummies exceed a segment (# um, LU.# / LU.# less the margin); legal range is #..# um (72).

Every set clean.

## ring

Rejected at construction, most often: nf at l makes a # um row: legal range is #..# fingers at this length (at most # um; split the device) (9); n_space round a pfet: legal range is #..# um (nwell.#a from the transistor's n-well) (3).

Every set clean.
