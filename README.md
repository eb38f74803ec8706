# hence-aged

hence-aged characterises IHP SG13G2 standard cells in ngspice, once fresh and once after NBTI
ageing under a stated mission profile, and writes NLDM Liberty that OpenSTA and Yosys read.
Each PMOS gets its own threshold shift from its own stress duty cycle, taken from operating
points of every input vector, and the shift sits in a copy of the kit's transistor netlist as a
series gate source. Rise arcs therefore slow by amounts that depend on stack position and duty.

## 1 Commands

Two commands do all set-up. Both create the virtual environment `.venv` and install the package.

| Command        | What it does |
|----------------|--------------|
| `make library` | Builds fresh and aged Liberty for the eight cells at typ_1p20V_25C under the embedded default profile `profiles/10y_uniform.toml` |
| `make check`   | Builds the CI sample, runs the test suite and runs `signoff run signoff/sample.toml` |

`make check` is what `.ci/run` calls. `JOBS=N` sets the number of worker processes, one per
core by default.

## 2 The build

`hence-aged build [--corner C] [--profile P] [--cells ...] [--jobs N] [--out DIR]` writes the
following, with `DIR` defaulting to `build`.

| Path | Contents |
|------|----------|
| `DIR/lib/sg13g2_stdcell_<corner>_<state>.lib` | Liberty per state, `fresh` and `aged_<profile>` |
| `build/netlists/<library>/<cell>.sp` | fresh copy and aged copy of each subcircuit |
| `DIR/stress/<library>.csv` | duty cycle, shift and stress margin of every PMOS, aged libraries only |
| `DIR/grid/<corner>/<cell>.json` | refined index grid, the starting grid of later builds |
| `DIR/report/<corner>_<state>.json` | runs, transients and wall time per stage, misses |
| `DIR/runs/w<N>/` | decks and logs of each worker |

The CI sample is sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_1 and sg13g2_buf_8 under
`profiles/10y_skewed.toml`, built into `build/sample`. Its two libraries are committed in
`libraries/` and signoff checks them against each CI build.

## 3 Sign-off

The project needs the machine's `signoff` command, which judges the written libraries against
fresh ngspice runs and the kit's tables. Only `SIGNOFF PASS` on the last line of its output is
signed off. `signoff/pending` lists every part of the library that is not built or not met yet,
and CI prints it.

`hence-aged reference` checks the aged library against a second simulation of the fresh kit
netlist with the hand-calculated shifts set as the PSP parameter delvto. The three planted faults
in `tests/faults/` each rebuild one aged cell and must make this check report a named arc.

## 4 Tools and packages

The build needs ngspice 45, Yosys, OpenSTA (`sta`), the IHP SG13G2 kit under `$PDK_ROOT` and
Python 3.11. The package imports liberty-parser (which brings numpy) and tqdm, and the tests
import pytest, all installed from PyPI by name. A package joins `pyproject.toml` only with the
code that imports it, so pandas, scipy and matplotlib come with the report and fitting stages.

## 5 Documents

`doc/design_review.rst` lists the review findings and where each is handled.
