# Deliberate test fault: a deliverable in a 'stretch' row
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
| deliv.made_up | stretch | biquad | an artefact nobody made | built | not built | Deliberate test fault: a deliverable in a 'stretch' row |
