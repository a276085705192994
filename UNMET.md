# UNMET: figures not yet met

The one list of figures not yet met. CI prints it; no release is cut while it has a row.

| block | figure | limit | measured | why |
|---|---|---|---|---|
| biquad | Q by VCQ, high end (ff/125 C) | >= 3.0 at f0 = 50 MHz | 2.60 at VCQ = 1.8 V | the amplifiers' top gain falls at hot, fast corners (their triode degeneration stays resistive at VCQ = VDD); tt/27 C reaches 4.14 and sf/-40 C 3.08; a stronger amplifier (triode 3 um) pushed other corners out of the 50 MHz range (views/biquad/q_tuning.md) |
| biquad | DR at the Q set by sizing (tt/27 C, 10 MHz tone) | >= 52 dB | 47.7 dB | noise 301 nA rms, led by the Rm load lines' reference branches (MLP1 130, MLN1 105 nA), the sink MNS (104) and the CG replica MBN (97); HD3 0.88 % sets the 1 % THD point (73 uA rms out) |
| biquad | DR at Q = 3 by VCQ (tt/27 C, 10 MHz tone) | >= 46 dB | 33.6 dB | the Q peak doubles the noise (606 nA) and the amplifiers add HD2 (0.82 % at 29 uA rms out); needs complementary or linearised amplifiers, or Q set by sizing for the cascade's Q 2.94 section |
| biquad | 3σ MC gain spread | <= 0.5 dB | not measured | the 30-run Monte Carlo bench is later work |
| biquad | f0 range at supply ±5 % and the capacitance corners | 40–65 MHz | not measured | Milestone 1 fixes "every corner" as the 15 PVT points at 1.8 V (spec/README.md); these come next |
| biquad | layout: DRC, LVS, f0/Q after extraction | clean; PEX limits | not built | the biquad is a netlist (bias, rm_stage, gm35, qamp are Circuits); its layout needs the primitives of issue 9 |
| cascade | ripple; −3 dB frequency | 0.5 ± 0.2 dB; 50 MHz ± 5 % | not built | the cascade and its tuning script are later work |
