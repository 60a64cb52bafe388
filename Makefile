# ==============================================================================
# Makefile : Pacora build, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
MODELS  := $(filter-out %.limits.toml,$(CONFIGS))

export OMP_NUM_THREADS      := 1
export OPENBLAS_NUM_THREADS := 1

include Makefile.logic

.PHONY: all deps tables test signoff pending check spectrum study crossed layout clean

all: cosim

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables:
	$(PYTHON) tables/gmid.py
	$(PYTHON) tables/delay.py

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: deps cosim
	$(PYTHON) -m pytest -q tests

signoff: deps cosim
	@for config in $(MODELS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

# ------------------------------------------------------------------------------
# Records too long for CI
# ------------------------------------------------------------------------------
spectrum: deps cosim layout
	$(PYTHON) -m benches.spectrum

study:
	$(PYTHON) -m model.study

# Each block's shortest bench once at every crossed corner, the loop at the
# first two; signoff sim leaves spec/values.csv in each folder.
CROSSED        := ss_hot:85 ff_low:85 ff_cold:-20 ss_bcs:-20 ff_wcs:85
CROSSED_BENCHES := bias_start comparator resonator ringdown cm_kick powerdown dac_ratio operating_points
CROSSED_LOOP   := ss_hot:85 ff_low:85

crossed: cosim layout
	@status=0; \
	for pair in $(CROSSED); do \
		corner=$${pair%%:*}; temp=$${pair##*:}; \
		$(SIGNOFF) sim signoff/crossed/crossed.toml $(CROSSED_BENCHES) --corner $$corner --at temp=$$temp \
			--out build/crossed/$$corner || status=1; \
	done; \
	for pair in $(CROSSED_LOOP); do \
		corner=$${pair%%:*}; temp=$${pair##*:}; \
		$(SIGNOFF) sim signoff/crossed/crossed.toml loop --corner $$corner --at temp=$$temp \
			--out build/crossed/loop_$$corner || status=1; \
	done; \
	exit $$status

# The kit's PCells load only in the EDA Python, so gdstk goes there too
PYTHON_EXE ?= python3

.PHONY: layout-gds
layout-gds:
	$(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check gdstk
	$(PYTHON_EXE) -m layout.resonator --png build/layout/resonator.png

# The benches simulate Magic's extraction with parallel fingers and units merged
layout: layout-gds
	$(SIGNOFF) extract signoff/resonator.toml resonator -D extracted= --to build/layout/magic --out build/layout/extract
	$(PYTHON) -m layout.merge build/layout/magic/resonator.spice build/layout/resonator.spice

signoff: layout

clean:
	rm -rf build
