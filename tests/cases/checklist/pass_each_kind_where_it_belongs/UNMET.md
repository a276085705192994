# UNMET
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| deliv.made_up | not built | biquad | an artefact nobody made | built | not built | |
| fig.dr_made_up | figure | biquad | DR at the Q set by sizing (tt/27 C) | >= 52 dB | 47.7 dB | |
| stretch.made_up | stretch | biquad | DR stretch | >= 58 dB | 47.7 dB | |
