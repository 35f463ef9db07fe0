PYTHON ?= python3
BENCH ?= notch
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all trim check test signoff pending sim tables clean

all: trim

trim:
	$(PYTHON) -m strand --build build

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

sim:
	signoff sim signoff/strand.toml $(BENCH) --corner $(CORNER)

tables:
	$(PYTHON) tools/hbt_tables.py

clean:
	rm -rf build
