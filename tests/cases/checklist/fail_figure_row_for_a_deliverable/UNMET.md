# Deliberate test fault: a built deliverable in a 'figure' row
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| deliv.spec_pin | figure | spec | the spec pin (tt/27 C) | built | 1 | Deliberate test fault: a built deliverable in a 'figure' row |
