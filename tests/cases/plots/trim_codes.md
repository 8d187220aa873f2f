# Threshold against trim code

Written by `make trim-codes`.

| code | threshold_na |
|---|---|
| -63 | -250.5 |
| -5 | -18.7 |
| -0 | 1.3 |
| +0 | 1.3 |
| 5 | 21.3 |
| +63 | 253.1 |
