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

.PHONY: all deps tables test signoff pending check spectrum study clean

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
test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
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
spectrum: cosim
	$(PYTHON) -m benches.spectrum

study:
	$(PYTHON) -m model.study

clean:
	rm -rf build
