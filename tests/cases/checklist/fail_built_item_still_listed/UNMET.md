# UNMET
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| deliv.spec_pin | not built | spec | the spec pin | built | not built | a stale row: every proof exists |
