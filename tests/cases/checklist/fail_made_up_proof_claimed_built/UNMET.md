# UNMET
| id | kind | block | figure | limit | measured | why |
|---|---|---|---|---|---|---|
