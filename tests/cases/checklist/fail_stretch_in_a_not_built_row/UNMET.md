# UNMET
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| stretch.made_up | not built | biquad | DR stretch | >= 58 dB | 47.7 dB | the kind must be stretch |
