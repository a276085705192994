# Deliberate test fault: one row, one of its stretch items built (stale for it)
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| stretch.made_up, stretch.built_made_up | stretch | biquad | DR and area stretch | >= 58 dB | 47.7 dB | Deliberate test fault: one row, one of its stretch items built (stale for it) |
