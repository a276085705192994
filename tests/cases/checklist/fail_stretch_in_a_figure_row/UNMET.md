# Deliberate test fault: a stretch item in a 'figure' row
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| stretch.made_up | figure | biquad | DR stretch (tt/27 C) | >= 58 dB | 47.7 dB | Deliberate test fault: a stretch item in a 'figure' row |
