# UNMET: figures not yet met

The one list of figures not yet met. CI prints it; no release is cut while it has a row.

| block | figure | limit | measured | why |
|---|---|---|---|---|
| biquad | f0 at every corner | 40–65 MHz | not built | only the gm_stage spine exists (issue 2); the biquad is later work |
| biquad | Q by Vcq, no RHP pole | 0.7–3.0 | not built | as above |
| biquad | DR (1 % THD / integrated noise) | >= 52 dB | not built | as above |
| biquad | current gain | 0 ± 0.5 dB | not built | as above |
| biquad | 3σ MC gain spread | <= 0.5 dB | not built | as above |
| biquad | power | <= 3 mW | not built | as above |
| cascade | ripple; −3 dB frequency | 0.5 ± 0.2 dB; 50 MHz ± 5 % | not built | as above |
