# UNMET: what is not met or not built

The one list of figures not yet met and items of the customer's brief not yet built. CI prints it; no
release is cut while it has a row. `id` names the item of `spec/checklist.toml`; `kind` is `figure` (a
binding row measured and short of its limit), `not built` (an item of the brief with no artefact yet) or
`stretch` (a stretch row, with its measured value). `tests/test_checklist.py` holds this table to the
checklist both ways: every item not built is a row here, and a built item is not (a stale row fails);
every `figure` row is a shortfall of a gate over the committed results.

| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| fig.dr_q3 | figure | biquad | DR at Q = 3 by VCQ (tt/27 C, ff/125 C, ss/-40 C; 10 MHz tone) | >= 52 dB | 46.8 / 47.6 / 45.4 dB | the customer's figure (not eased). Best of three recorded amplifier designs besides the reference (views/biquad/dr_attempts.md: A the differential pair, chosen, 46.8 dB at tt/27 C; B the current-steering pair 40.8 dB; C the linearised two-stage CS 42.1 dB; the Milestone 2 reference 37.5 dB). At tt/27 C the noise is 397 nA (the amplifiers' devices 137 nA on N1, 199 nA on N3; the core's MN3 / MN1 120 / 106 nA, raised by the Q peak) and 1 % THD falls at 86.6 uA rms (HD3 0.84 %): 52 dB needs 1.8 x less noise at that output, and without the amplifiers' noise the core alone would give 49 dB. The start-up filters of issue 24 (res_xhigh_po, their thermal noise counted) cost ~0.1 dB here (46.9 dB before). Out of reach within 3 mW with these amplifiers on this core: the analysis is in dr_attempts.md |
| fig.mc_gain_spread, bench.mc | not built | biquad | 3σ MC gain spread | <= 0.5 dB | not measured | the 30-run Monte Carlo bench is later work (issue 17) |
| fig.f0_supply_c | not built | biquad | f0 range at supply ±5 % and the capacitance corners | 40–65 MHz | not measured | Milestone 1 fixes "every corner" as the 15 PVT points at 1.8 V (spec/README.md); these come next (issue 17) |
| layout.biquad, signoff.biquad_drc_lvs, signoff.biquad_pex | not built | biquad | layout: DRC, LVS, f0/Q after extraction | clean; PEX limits | not built | the biquad is a netlist (bias, rm_stage, gm35, qamp are Circuits); its layout needs the primitives of issue 9 (blocks: issue 18; top, sign-off and re-simulation: issue 19) |
| fig.cascade_ripple, fig.cascade_f3db | not built | cascade | ripple; −3 dB frequency | 0.5 ± 0.2 dB; 50 MHz ± 5 % | not built | the cascade and its tuning script are later work (issue 16) |
| stretch.dr_58 | stretch | biquad | DR stretch (VCQ = 0, the 50 MHz setting) | >= 58 dB | 52.6 dB (tt/27 C; 52.3-53.0 dB at the four DR corners) | stretch: printed, gates nothing; 5.4 dB short (views/biquad/dr.md). The start-up filters of issue 24 cost 0.6 dB here: the res_xhigh_po filters' thermal noise (kT/C of the lines) and the reference diodes' flicker below the filters' ~20 kHz corner, where the pseudo-resistors passed none |
| stretch.area | stretch | biquad | area stretch | <= 0.03 mm² | not measured | the biquad is not laid out (issues 18, 19) |
| bench.ci_mc | not built | biquad | CI: a short fixed-seed Monte Carlo | built | not built | the Monte Carlo bench itself is not built (bench.mc, issue 17); the short form of every other bench runs in CI since issue 39 (tests/test_recheck.py) |
| script.cascade_tuning | not built | cascade | tuning script: controls per corner for the 4th-order 0.5 dB Chebyshev at fc = 50 MHz | built | not built | issue 16 |
| cascade.transistor | not built | cascade | the cascade at transistor level: section 2 (27.3 MHz, Q 0.705) from the generator, two instances in series | built | not built | issue 16 (the interface that lets a biquad drive its own kind: issue 13) |
| view.verilog_a | not built | biquad | Verilog-A view (OpenVAF), fitted from transistor sweeps | built | not built | issue 20 |
| view.lcapy | not built | biquad | lcapy model of H(s) | built | not built | issue 20 |
| bench.agreement | not built | biquad | agreement bench: transistors, Verilog-A, lcapy within 0.5 dB up to 2·fc | built | not built | issue 20 |
| layout.gm35_pairs | not built | biquad | Gm3/Gm5 laid out as interdigitated pairs with dummies | built | not built | the pair primitive exists (heliq/primitives/pair.py); the Gm3/Gm5 block does not (issue 18) |
| layout.rm_ring | not built | biquad | guard ring round the Rm stage | built | not built | the ring primitive exists (heliq/primitives/ring.py); the Rm stage's layout does not (issue 18) |
| fault.vcn_gate_open | not built | biquad | planted fault: VCN gate opened in the layout fails LVS and the f0 row | built | not built | needs the biquad's layout (issue 19) |
| fault.poly_spacing | not built | biquad | planted fault: a poly spacing cut fails DRC, on the biquad's layout | built | not built | shown on the gm_stage spine (tests/test_damage.py::test_poly_spacing); the biquad's layout does not exist (issue 19) |
| fault.ring_removed | not built | biquad | planted fault: the Rm stage's guard ring removed fails a layout check | built | not built | shown at primitive level (tests/test_ring.py::test_ring_check_catches_a_removed_ring); the biquad's ring does not exist (issue 19) |
| view.symbol | not built | hand-over | xschem symbol and testbench | built | not built | issue 21 |
| view.lef | not built | hand-over | LEF of the laid-out biquad | built | not built | only gm_stage has a LEF; the biquad is not laid out (issues 19, 21) |
| view.datasheet | not built | hand-over | datasheet from the committed results | built | not built | issues 17, 21 |
| view.cace | not built | hand-over | CACE-readable spec | built | not built | issue 21 |
| next.bias_reference | not built | next release | the bias reference current made by transistors | built | not built | the bench supplies the PTAT reference into IBIAS today (spec/limits.toml [biquad.bias]) |
| next.tile | not built | next release | a shuttle tile | built | not built | needs the laid-out biquad |
| next.option_25mhz | not built | next release | a 25 MHz option from the same generator option | built | not built | the generator's f0-target option comes with cascade section 2 (issue 16) |
