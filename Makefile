# -----------------------------------------------------------------------------
# Makefile
# Set-up, main build, CI sample, tests and sign-off
# -----------------------------------------------------------------------------

PYTHON       ?= python3.11
VENV         := .venv
PY           := $(VENV)/bin/python
JOBS         ?= $(shell nproc)

SAMPLE_CELLS   := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_buf_8
SAMPLE_PROFILE := profiles/10y_skewed.toml
SAMPLE_OUT     := build/sample
SAMPLE_BUILD   := -m hence_aged build --profile $(SAMPLE_PROFILE) --cells $(SAMPLE_CELLS) --out $(SAMPLE_OUT)

TYP_PROFILES := profiles/10y_uniform.toml profiles/10y_skewed.toml
TYP_OUT      := build/typ
TYP_SAMPLES  := sg13g2_stdcell_typ_1p20V_25C_fresh sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed

# python -m from the project root imports the package beside this file, also in
# a copy of the project, where the editable install still points at the original.
export PYTHONPATH := $(CURDIR)
export TMPDIR     := /tmp

.PHONY: library check venv sample rebuild-aged reference chain checks tests signoff samples \
        typ typ-checks typ-signoff typ-report typ-samples stress-corners

# -- Set-up -------------------------------------------------------------------

# Targets need the environment only to exist, so a copy of the project with
# newer file times does not reinstall it. Run make venv after a dependency change.
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# -- Main job -----------------------------------------------------------------

library: | $(VENV)/installed
	$(PY) -m hence_aged build --jobs $(JOBS)

# -- CI sample ----------------------------------------------------------------

sample: | $(VENV)/installed
	$(PY) $(SAMPLE_BUILD) --jobs $(JOBS)

rebuild-aged: | $(VENV)/installed
	$(PY) $(SAMPLE_BUILD) --jobs $(JOBS) --rebuild $(CELL)

reference: | $(VENV)/installed
	$(PY) -m hence_aged reference --profile $(SAMPLE_PROFILE) --out $(SAMPLE_OUT)

chain: | $(VENV)/installed
	$(PY) -m hence_aged chain --profile $(SAMPLE_PROFILE) --out $(SAMPLE_OUT)

checks: | $(VENV)/installed
	$(PY) -m hence_aged check --lib $(SAMPLE_OUT)/lib/*.lib --netlists build/netlists \
		--out $(SAMPLE_OUT) --jobs $(JOBS)

samples: sample
	cp $(SAMPLE_OUT)/lib/*.lib libraries/sample/

# -- Eight cells at typ -------------------------------------------------------

typ: | $(VENV)/installed
	$(PY) -m hence_aged build --profile $(TYP_PROFILES) --out $(TYP_OUT) --jobs $(JOBS)

typ-checks: | $(VENV)/installed
	$(PY) -m hence_aged check --lib $(TYP_OUT)/lib/*.lib --netlists build/netlists \
		--out $(TYP_OUT) --jobs $(JOBS)

typ-signoff: typ typ-checks
	signoff run signoff/library.toml

typ-report: | $(VENV)/installed
	$(PY) -m hence_aged report --build $(TYP_OUT) --signoff build/signoff/library --out reports

# Prints each PMOS's stress margin at all six corners against the hand sets
stress-corners: | $(VENV)/installed
	$(PY) -m pytest -q -s tests/test_stress.py -k classification_same_at_every_corner

typ-samples: typ
	cp $(foreach library,$(TYP_SAMPLES),$(TYP_OUT)/lib/$(library).lib) libraries/

tests: | $(VENV)/installed
	$(PY) -m pytest -q

signoff:
	signoff run signoff/sample.toml

check: sample checks tests signoff
