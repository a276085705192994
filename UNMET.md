# UNMET: what is not met or not built

The one list of figures not yet met and items of the customer's brief not yet built. CI prints it; no
release is cut while it has a row. `id` names the item of `spec/checklist.toml`; `kind` is `figure` (a
binding row measured and short of its limit), `not built` (an item of the brief with no artefact yet) or
`stretch` (a stretch row, with its measured value). `tests/test_checklist.py` holds this table to the
checklist both ways: every item not built is a row here, and a built item is not (a stale row fails);
every `figure` row is a shortfall of a gate over the committed results.

| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| fig.q_range | figure | biquad | Q by VCQ, high end (ff/125 C) | >= 3.0 at f0 = 50 MHz | 2.60 at VCQ = 1.8 V | the amplifiers' top gain falls at hot, fast corners (their triode degeneration stays resistive at VCQ = VDD); tt/27 C reaches 4.14 and sf/-40 C 3.08; a stronger amplifier (triode 3 um) pushed other corners out of the 50 MHz range (views/biquad/q_tuning.md) |
| fig.dr_sizing_q | figure | biquad | DR at the Q set by sizing (tt/27 C, 10 MHz tone) | >= 52 dB | 47.7 dB | noise 301 nA rms, led by the Rm load lines' reference branches (MLP1 130, MLN1 105 nA), the sink MNS (104) and the CG replica MBN (97); HD3 0.88 % sets the 1 % THD point (73 uA rms out) |
| fig.dr_q07 | figure | biquad | DR at Q = 0.7 by VCQ (tt/27 C, 10 MHz tone) | >= 52 dB | 47.6 dB | gated since issue 13 (ungated before): noise 282 nA rms, led by MLP1 124, MNS 98, MBN 95 and MLN1 91 nA; HD3 0.91 % sets the 1 % THD point (68 uA rms out) at VCQ 0.939 V, 2.12 mW |
| fig.dr_q3 | figure | biquad | DR at Q = 3 by VCQ (tt/27 C, 10 MHz tone) | >= 52 dB | 33.6 dB | the Q peak doubles the noise (606 nA) and the amplifiers add HD2 (0.82 % at 29 uA rms out); needs complementary or linearised amplifiers, or Q set by sizing for the cascade's Q 2.94 section. The limit is the brief's 52 dB again (Milestone 1's 46 dB eased the customer's table: spec/README.md) |
| fig.mc_gain_spread, bench.mc | not built | biquad | 3σ MC gain spread | <= 0.5 dB | not measured | the 30-run Monte Carlo bench is later work (issue 17) |
| fig.f0_supply_c | not built | biquad | f0 range at supply ±5 % and the capacitance corners | 40–65 MHz | not measured | Milestone 1 fixes "every corner" as the 15 PVT points at 1.8 V (spec/README.md); these come next (issue 17) |
| layout.biquad, signoff.biquad_drc_lvs, signoff.biquad_pex | not built | biquad | layout: DRC, LVS, f0/Q after extraction | clean; PEX limits | not built | the biquad is a netlist (bias, rm_stage, gm35, qamp are Circuits); its layout needs the primitives of issue 9 (blocks: issue 18; top, sign-off and re-simulation: issue 19) |
| fig.cascade_ripple, fig.cascade_f3db | not built | cascade | ripple; −3 dB frequency | 0.5 ± 0.2 dB; 50 MHz ± 5 % | not built | the cascade and its tuning script are later work (issue 16) |
| stretch.dr_58 | stretch | biquad | DR stretch (the Q set by sizing, tt/27 C) | >= 58 dB | 47.7 dB | stretch: printed, gates nothing; 10.3 dB short (see the DR rows) |
| stretch.area | stretch | biquad | area stretch | <= 0.03 mm² | not measured | the biquad is not laid out (issues 18, 19) |
| bench.ci_check | not built | biquad | CI: the short form of every bench held against the spec at typical and two extreme corners, and a short Monte Carlo | built | not built | CI re-simulates five committed points against the JSON, not against the spec (issue 15) |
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
