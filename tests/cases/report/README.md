# Report test inputs

Every file below this folder is a hand-written test input for `tests/test_report.py`. None of
them comes from ngspice or from signoff.

## 1 Layout

The folders copy the layout of a build and of a signoff output, so the report reads them as it
reads real ones.

| Folder          | Contents |
|-----------------|----------|
| `hand_build/`   | fresh and aged_10y_uniform libraries of sg13g2_inv_1 and sg13g2_a221oi_1 on 2x2 grids, their build report and stress CSV |
| `hand_signoff/` | signoff report with one reference item, and the reference CSV of the fresh library |
| `kit_error/`    | reference CSVs with a garbled value, a missing column and an arc type without entries |

## 2 Values

The ratios of the aged tables and the errors of the reference CSV are round numbers, so the
least, mean, greatest and median values that the tests assert can be worked out by hand.
