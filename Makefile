# LIAS build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml) signoff/corners.toml
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all tables budget typical check test signoff pending clean

all: tables budget typical

tables:
	$(PYTHON) -m lias.tables

budget:
	$(PYTHON) -m lias.budget

typical:
	$(PYTHON) -m lias.typical

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
