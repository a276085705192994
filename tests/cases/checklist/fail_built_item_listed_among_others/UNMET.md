# UNMET
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| deliv.made_up, deliv.spec_pin | not built | spec | two items in one row, one of them built | built | not built | stale for deliv.spec_pin |
