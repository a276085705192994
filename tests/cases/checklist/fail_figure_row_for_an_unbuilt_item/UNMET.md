# UNMET
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| fig.made_up | figure | biquad | 3σ MC gain spread | <= 0.5 dB | not measured | not measured is 'not built', not 'figure' |
