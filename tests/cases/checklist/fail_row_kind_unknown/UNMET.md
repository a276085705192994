# UNMET
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| deliv.made_up | later | biquad | an artefact nobody made | built | not built | kind must be figure / not built / stretch |
