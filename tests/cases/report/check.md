# Constraint recheck

Written by `make check` at commit 0123abc.

Made-up recheck report for the constraints report tests.

## 1 cell_a

| Constraint | Table | Points | Count | States | Misses |
|---|---|---|---|---|---|
| d_setup | rise_constraint | 2 ci | 2 | 2 | 0 |

## 2 Summary

1 tables of 1 cells were rechecked at 2 points, with 0 misses.
