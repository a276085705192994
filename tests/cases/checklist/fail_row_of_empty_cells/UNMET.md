# Deliberate test fault: a row whose every cell is empty (no id, no kind) is read, not skipped
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
|  |  |  |  |  |  |  |
