# LIAS build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml) signoff/corners.toml
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

BLOCKS := reference amplifier divider

.PHONY: all tables budget typical layout crossings check test signoff pending clean

all: tables budget layout typical

tables:
	$(PYTHON) -m lias.tables

budget:
	$(PYTHON) -m lias.budget

typical:
	$(PYTHON) -m lias.typical

crossings:
	$(PYTHON) -m lias.crossings

layout:
	@for block in $(BLOCKS); do \
	  $(PYTHON) -m layout.$$block || exit 1; \
	done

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

check: test layout
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
