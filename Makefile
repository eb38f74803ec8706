# -----------------------------------------------------------------------------
# Makefile
# Set-up, main build, CI sample, tests and sign-off
# -----------------------------------------------------------------------------

PYTHON       ?= python3.11
VENV         := .venv
PY           := $(VENV)/bin/python
PEER_VENV    := .venv-peer
JOBS         ?= $(shell nproc)

SAMPLE_CELLS   := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_buf_8
SAMPLE_CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p65V_m40C
SAMPLE_PROFILE := profiles/10y_skewed.toml
SAMPLE_OUT     := build/sample
SAMPLE_BUILD   := -m hence_aged build --profile $(SAMPLE_PROFILE) --cells $(SAMPLE_CELLS) --out $(SAMPLE_OUT)
SAMPLE_STATES  := fresh aged_10y_skewed
SAMPLE_LIBS    := $(foreach corner,$(SAMPLE_CORNERS),$(foreach state,$(SAMPLE_STATES),\
                  $(SAMPLE_OUT)/lib/sg13g2_stdcell_$(corner)_$(state).lib))

TYP_PROFILES := profiles/10y_uniform.toml profiles/10y_skewed.toml
TYP_OUT      := build/typ
TYP_SAMPLES  := sg13g2_stdcell_typ_1p20V_25C_fresh sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed

PEER_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_a221oi_1 sg13g2_mux2_1 \
              sg13g2_xnor2_1 sg13g2_nand4_1 sg13g2_buf_8

SIZE_OUT   := build/sizing
SIZE_CELLS := sg13g2_a221oi_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_nand4_1 \
              sg13g2_buf_8

# python -m from the project root imports the package beside this file, also in
# a copy of the project, where the editable install still points at the original.
export PYTHONPATH := $(CURDIR)
export TMPDIR     := /tmp

.PHONY: library check venv sample rebuild-aged reference chain checks merge readers sta \
        paths paths-report sample-report tests signoff samples typ typ-checks typ-merge \
        typ-signoff typ-report typ-samples stress-corners corners corners-checks \
        corners-signoff corners-merge corners-report bench size sizing \
        sizing-report peer peer-report io io-report io-study

# -- Set-up -------------------------------------------------------------------

# Targets need the environment only to exist, so a copy of the project with
# newer file times does not reinstall it. make venv installs it again, which a
# dependency change needs.
venv:
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $(VENV)/installed

$(VENV)/installed:
	$(MAKE) venv

# CharLib pins its own numpy and liberty-parser, so it lives in an environment
# of its own that the project's package never imports from. PYTHONPATH is
# cleared for pip, which would otherwise find the project's egg-info there.
$(PEER_VENV)/installed: peer-requirements.txt
	$(PYTHON) -m venv $(PEER_VENV)
	env -u PYTHONPATH $(PEER_VENV)/bin/python -m pip install --quiet \
		--disable-pip-version-check -r peer-requirements.txt
	touch $@

# -- Main job -----------------------------------------------------------------

library: | $(VENV)/installed
	$(PY) -m hence_aged build --jobs $(JOBS)

# -- CI sample ----------------------------------------------------------------

sample: | $(VENV)/installed
	for corner in $(SAMPLE_CORNERS); do \
		$(PY) $(SAMPLE_BUILD) --corner $$corner --jobs $(JOBS) || exit 1; \
	done

rebuild-aged: | $(VENV)/installed
	$(PY) $(SAMPLE_BUILD) --jobs $(JOBS) --rebuild $(CELL)

reference: | $(VENV)/installed
	$(PY) -m hence_aged reference --profile $(SAMPLE_PROFILE) --out $(SAMPLE_OUT)

chain: | $(VENV)/installed
	$(PY) -m hence_aged chain --profile $(SAMPLE_PROFILE) --out $(SAMPLE_OUT)

checks: | $(VENV)/installed
	$(PY) -m hence_aged check --lib $(SAMPLE_LIBS) --netlists build/netlists \
		--out $(SAMPLE_OUT) --jobs $(JOBS)

merge: | $(VENV)/installed
	for corner in $(SAMPLE_CORNERS); do \
		$(PY) -m hence_aged merge --build $(SAMPLE_OUT) --corner $$corner \
			--profile $(SAMPLE_PROFILE) || exit 1; \
	done

readers: | $(VENV)/installed
	$(PY) -m hence_aged readers --build $(SAMPLE_OUT) --corner $(SAMPLE_CORNERS) \
		--profile $(SAMPLE_PROFILE)

sta: | $(VENV)/installed
	$(PY) -m hence_aged sta --design compare4 --build $(SAMPLE_OUT) --corner $(SAMPLE_CORNERS) \
		--profile $(SAMPLE_PROFILE) --jobs $(JOBS)

size: | $(VENV)/installed
	$(PY) -m hence_aged size --cell sg13g2_nor3_1 --corner typ_1p20V_25C \
		--profile $(SAMPLE_PROFILE) --out $(SIZE_OUT) --jobs $(JOBS)

peer: | $(VENV)/installed $(PEER_VENV)/installed
	$(PY) -m hence_aged peer --corner typ_1p20V_25C --cells sg13g2_inv_1 sg13g2_nand2_1 \
		--lib $(SAMPLE_OUT)/lib/sg13g2_stdcell_typ_1p20V_25C_fresh.lib --build $(SAMPLE_OUT) \
		--out $(SAMPLE_OUT) --jobs $(JOBS)

sample-report: | $(VENV)/installed
	$(PY) -m hence_aged report --build $(SAMPLE_OUT) --signoff build/signoff/sample \
		--corner all --out reports/sample

samples: sample merge
	cp $(SAMPLE_OUT)/lib/*.lib libraries/sample/

# -- Six corners ---------------------------------------------------------------

CORNERS_OUT := build/corners
ALL_CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C typ_1p50V_25C slow_1p35V_125C \
               fast_1p65V_m40C

corners: | $(VENV)/installed
	$(PY) -m hence_aged build --corner all --out $(CORNERS_OUT) --jobs $(JOBS)

corners-checks: | $(VENV)/installed
	$(PY) -m hence_aged check --lib $(CORNERS_OUT)/lib/*_fresh.lib \
		$(CORNERS_OUT)/lib/*_aged_*.lib --netlists build/netlists --out $(CORNERS_OUT) \
		--jobs $(JOBS)

corners-signoff: corners corners-checks
	signoff run signoff/library.toml

corners-merge: | $(VENV)/installed
	for corner in $(ALL_CORNERS); do \
		$(PY) -m hence_aged merge --build $(CORNERS_OUT) --corner $$corner || exit 1; \
	done
	$(PY) -m hence_aged readers --build $(CORNERS_OUT) --corner $(ALL_CORNERS)

corners-report: corners-merge
	$(PY) -m hence_aged report --build $(CORNERS_OUT) --signoff build/signoff/library \
		--corner all --out reports

# -- Benchmark ----------------------------------------------------------------

# The benchmark judges the build only against CharLib, so the build, CharLib and
# the benchmark run one after the other on the same jobs. The build starts from
# the kit grids, so a stored grid from an earlier run is removed.
bench: | $(VENV)/installed $(PEER_VENV)/installed
	rm -rf build/bench/grid build/bench/report build/bench/peer
	$(PY) -m hence_aged build --out build/bench --jobs $(JOBS)
	$(PY) -m hence_aged peer --corner typ_1p20V_25C --cells $(PEER_CELLS) \
		--lib build/bench/lib/sg13g2_stdcell_typ_1p20V_25C_fresh.lib --build build/bench \
		--out build/bench --report reports --jobs $(JOBS)
	$(PY) -m hence_aged bench --build build/bench --out reports \
		--peer build/bench/peer/typ_1p20V_25C/speed.json

peer-report: bench

# -- Eight cells at typ -------------------------------------------------------

# Every cell and profile runs before the status is given
sizing: | $(VENV)/installed
	status=0; \
	for profile in $(TYP_PROFILES); do \
		for cell in $(SIZE_CELLS); do \
			$(PY) -m hence_aged size --cell $$cell --corner typ_1p20V_25C --profile $$profile \
				--out $(SIZE_OUT) --jobs $(JOBS) || status=1; \
		done; \
	done; \
	exit $$status

sizing-report: | $(VENV)/installed
	$(PY) -m hence_aged size-report --build $(SIZE_OUT) --out reports

typ: | $(VENV)/installed
	$(PY) -m hence_aged build --profile $(TYP_PROFILES) --out $(TYP_OUT) --jobs $(JOBS)

typ-checks: | $(VENV)/installed
	$(PY) -m hence_aged check --lib $(TYP_OUT)/lib/*_fresh.lib $(TYP_OUT)/lib/*_aged_*.lib \
		--netlists build/netlists --out $(TYP_OUT) --jobs $(JOBS)

typ-merge: | $(VENV)/installed
	for profile in $(TYP_PROFILES); do \
		$(PY) -m hence_aged merge --build $(TYP_OUT) --profile $$profile || exit 1; \
		$(PY) -m hence_aged readers --build $(TYP_OUT) --profile $$profile || exit 1; \
	done

typ-signoff: typ typ-checks
	signoff run signoff/typ.toml

# Both profiles run before the status is given, so one miss leaves the other figures
paths: typ-merge
	status=0; \
	for profile in $(TYP_PROFILES); do \
		$(PY) -m hence_aged sta --design compare4 mission_path xnor_chain8 --build $(TYP_OUT) \
			--profile $$profile --jobs $(JOBS) || status=1; \
	done; \
	exit $$status

paths-report: | $(VENV)/installed
	$(PY) -m hence_aged paths-report --build $(SAMPLE_OUT) $(TYP_OUT) --out reports

typ-report: typ-merge
	$(PY) -m hence_aged report --build $(TYP_OUT) --signoff build/signoff/typ \
		--name typ_1p20V_25C_profiles --out reports

# Prints each PMOS's stress margin at all six corners against the hand sets
stress-corners: | $(VENV)/installed
	$(PY) -m pytest -q -s tests/test_stress.py -k classification_same_at_every_corner

typ-samples: typ
	cp $(foreach library,$(TYP_SAMPLES),$(TYP_OUT)/lib/$(library).lib) libraries/

# -- IO cells -----------------------------------------------------------------

IO_OUT     := build/io
IO_CORNER  := typ_1p2V_3p3V_25C
IO_PROFILE := profiles/10y_uniform.toml

io: | $(VENV)/installed
	$(PY) -m hence_aged io --corner $(IO_CORNER) --profile $(IO_PROFILE) --out $(IO_OUT) \
		--jobs $(JOBS)

io-report: io
	$(PY) -m hence_aged io-report --record $(IO_OUT)/$(IO_CORNER)/io_10y_uniform.json \
		--out reports/io.md

# Transient study of the pads on the kit's diode models, record in build/io_study
io-study: | $(VENV)/installed
	$(PY) -m hence_aged.pads.study --jobs $(JOBS) --out build/io_study

tests: | $(VENV)/installed $(PEER_VENV)/installed
	$(PY) -m pytest -q

signoff:
	signoff run signoff/sample.toml

check: sample merge readers sta size peer io checks tests signoff
