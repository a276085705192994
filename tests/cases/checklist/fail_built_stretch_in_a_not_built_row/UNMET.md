# Deliberate test fault: a stale 'not built' row of a built stretch item
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| stretch.built_made_up | not built | biquad | DR stretch | >= 58 dB | not measured | Deliberate test fault: a stale 'not built' row of a built stretch item |
