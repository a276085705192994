# UNMET
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| deliv.nokit | not built | biquad | an item the checklist does not hold | built | not built | |
