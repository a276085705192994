# Deliberate test fault: a stale stretch row (every proof of the item exists)
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| stretch.built_made_up | stretch | biquad | DR stretch | >= 58 dB | 58.1 dB | Deliberate test fault: a stale stretch row (every proof of the item exists) |
