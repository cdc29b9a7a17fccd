# LIAS build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml) signoff/corners.toml
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

BLOCKS := reference amplifier divider
BENCHES := regulation quiescent wakeup loadstep loop dose refstart shutdown psrr amplifier power_good

.PHONY: all tables budget typical layout crossings check test signoff schematic results pending clean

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

# Run every bench once more on the schematic, for the results table
# Mismatch rows take 10 samples here, since the signing run has their 30. signoff sim exits 1
# when a row is missed, which the table then shows, so only a missing table or a higher exit
# code fails here.
schematic:
	@echo "== signoff sim on the schematic"
	@mkdir -p build/signoff; run() { out=build/signoff/$$1.schematic; shift; rm -f $$out/spec/table.md; \
	  signoff sim --schematic --samples 10 --out $$out "$$@" > $$out.log 2>&1; code=$$?; \
	  if [ $$code -gt 1 ] || [ ! -f $$out/spec/table.md ]; then tail -20 $$out.log; echo "signoff sim exited $$code"; return 1; fi; \
	  echo "$$out: signoff sim exited $$code, $$(grep -c '^row .* missed' $$out.log) rows missed on the schematic"; }; \
	run lias signoff/lias.toml $(BENCHES) && \
	run lias_reference signoff/lias_reference.toml reference_block && \
	run lias_amplifier signoff/lias_amplifier.toml amplifier_block && \
	run lias_divider signoff/lias_divider.toml divider_block

results:
	$(PYTHON) -m lias.results

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test layout
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory schematic results || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
