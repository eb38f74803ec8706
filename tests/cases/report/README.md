# Report test inputs

Every file below this folder is a hand-written test input for `tests/test_report.py`. None of
them comes from ngspice or from signoff.

## 1 Layout

The folders copy the layout of a build and of a signoff output, so the report reads them as it
reads real ones. Each folder is listed below.

| Folder          | Contents |
|-----------------|----------|
| `hand_build/`   | fresh and aged_10y_uniform libraries of sg13g2_inv_1 and sg13g2_a221oi_1 on 2x2 grids, their build report and stress CSV, and a merge summary with its late and early libraries |
| `hand_signoff/` | signoff report with one reference item and its kit median figure, and the reference CSV of the fresh library |
| `two_corners/`  | the libraries of `hand_build/` at typ_1p20V_25C and again under the names of fast_1p65V_m40C, each corner with its own build report, stress CSV and merge summary |
| `two_signoff/`  | signoff report covering both corners of `two_corners/`, with a failed check, and a reference CSV for each fresh library |
| `kit_compare/`  | `hand_kit.lib`, which stands for the kit Liberty of every corner in these tests |
| `kit_error/`    | reference CSVs with a garbled value, a missing column and an arc type without entries |

## 2 Two corners

The libraries of fast_1p65V_m40C hold the same values as those of typ_1p20V_25C. Their build
report adds worker processes and CPU time, and their stress CSV has other margins, so that the
two reports differ where the tests look. The tests make a failed corner by rewriting the build
report of fast_1p65V_m40C in a copy of the folder.

## 3 Hand kit

Each table of `hand_kit.lib` holds the slews 0.0186 and 0.0966 at the load 0.001, so it covers
one column of the written 2x2 grid. The tests put it in place of the kit Liberty, because the
hand libraries lack most points of the kit grid.

## 4 Values

The ratios of the aged tables, the errors of the reference CSV and the kit entries are round
numbers, so the least, mean, greatest and median values that the tests assert can be worked out
by hand. Against the hand kit the aged entries are off by 0, 5, 8, 10, 15, 20 and 25 %, with a
median of 10 % over 16 entries.

## 5 Merge summaries

Each merge summary names the merge command in the header of its late and early libraries.
Those libraries hold only that header, because the report reads nothing else of them. The
counts follow the hand libraries where the written tables decide them. Against the aged library
the fresh one is strictly larger at 2 of the 8 cell_fall entries and equal at the other 6, and
equal at every transition entry. The fastest side states and the largest gaps are made up, as
no stored record lies beside the hand libraries.
