# Deliberate test fault: an item not built, held only by a 'figure' row
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| fig.made_up | figure | biquad | 3σ MC gain spread (tt/27 C) | <= 0.5 dB | 0.6 dB | Deliberate test fault: an item not built, held only by a 'figure' row |
