PYTHON ?= python3
BENCH ?= notch
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all trim layout floorplan model picture check test signoff rules pending sim crossed codes records receiver datasheet tables clean

all: trim

trim:
	$(PYTHON) -m strand --build build

layout:
	$(PYTHON) layout/strand_core.py
	$(PYTHON) layout/strand_dac.py
	$(PYTHON) layout/strand_bias.py
	$(PYTHON) layout/strand_sign.py

floorplan: layout
	$(PYTHON) layout/strand_floorplan.py
	$(PYTHON) layout/picture.py build/gds/strand_floorplan.gds doc/strand_floorplan.png 900

model: build/model/strand_tap.osdi

build/model/strand_tap.osdi: model/strand_tap.va
	mkdir -p build/model
	openvaf model/strand_tap.va -o $@

picture: layout
	$(PYTHON) layout/picture.py build/gds/strand_core.gds doc/strand_core_layout.png
	$(PYTHON) layout/picture.py build/gds/strand_dac.gds doc/strand_dac_layout.png 500
	$(PYTHON) layout/picture.py build/gds/strand_dac_centre.gds doc/strand_dac_centre_layout.png 500
	$(PYTHON) layout/picture.py build/gds/strand_bias.gds doc/strand_bias_layout.png 500
	$(PYTHON) layout/picture.py build/gds/strand_sign.gds doc/strand_sign_layout.png 300

check: test
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# The spacing beside wide lines and the ties' reach on the GDS that make layout
# wrote (make check runs it after the sign-off, which builds the layout)
rules:
	$(PYTHON) layout/rules.py

pending:
	@echo "signoff/pending, the open items:"; cat signoff/pending

sim: model
	signoff sim signoff/strand.toml $(BENCH) --corner $(CORNER) --samples 0

crossed: layout
	$(PYTHON) tools/crossed.py

codes: layout
	$(PYTHON) tools/codes.py

records: layout model
	$(PYTHON) tools/records.py

receiver: layout model
	$(PYTHON) tools/receiver.py

datasheet:
	$(PYTHON) tools/datasheet.py

tables:
	$(PYTHON) tools/hbt_tables.py

clean:
	rm -rf build
