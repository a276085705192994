# UNMET: figures not yet met

The one list of figures not yet met. CI prints it; no release is cut while it has a row.

| block | figure | limit | measured | why |
|---|---|---|---|---|
| biquad | Q by Vcq, no RHP pole | 0.7–3.0 | not built | the Q-enhancement amplifier is the next issue (7); Q 0.74–0.92 at the 50 MHz setting comes from sizing alone |
| biquad | DR (1 % THD / integrated noise) | >= 52 dB | not measured | noise and THD benches come with the Q-enhancement (issue 7) |
| biquad | 3σ MC gain spread | <= 0.5 dB | not measured | the 30-run Monte Carlo bench is later work |
| biquad | layout: DRC, LVS, f0/Q after extraction | clean; PEX limits | not built | the biquad is a netlist (bias, rm_stage, gm35 are Circuits); its layout needs the primitives of issue 9 |
| cascade | ripple; −3 dB frequency | 0.5 ± 0.2 dB; 50 MHz ± 5 % | not built | the cascade and its tuning script are later work |
