VENV := build/venv
SPEC := specs/faps_sky130.yaml
CONFIG := signoff/faps_sky130.toml
RUN := build/signoff/faps_sky130
DEVICES := $(CURDIR)/build/devices

.PHONY: build test signoff crossings clean

build: $(VENV)/installed
	$(VENV)/bin/arupix build $(SPEC)

# The cache is off because CI may run with an empty HOME, where pip would write its cache into the
# project folder.
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -e '.[test]'
	touch $@

# The device tables are named by an absolute folder, so that signoff's copies of the project, which have no tables
# of their own, read those that pytest and the spec run have characterised.
test signoff: export ARUPIX_DEVICE_CACHE := $(DEVICES)

# signoff's output is held back until the cost table is printed, so that its verdict stays the last line.
# The target fails with signoff, or where the table cannot be made.
test: build
	$(VENV)/bin/python -m pytest -q
	cat signoff/pending
	signoff run $(CONFIG) > build/signoff.out 2>&1; status=$$?; \
	$(VENV)/bin/arupix cost $(RUN) || status=1; \
	cat build/signoff.out; exit $$status

signoff: build
	signoff run $(CONFIG)

# The crossing study runs outside CI, on the cells of the last sign-off run.
crossings: build
	$(VENV)/bin/arupix crossings $(SPEC) --processes 4 --output build/crossings.md

clean:
	rm -rf build
