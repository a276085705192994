# UNMET: figures not yet met

The one list of figures not yet met. CI prints it; no release is cut while it has a row.

| block | figure | limit | measured | why |
|---|---|---|---|---|
