VENV := build/venv
KITS := sky130 sg13g2
DEVICES := $(CURDIR)/build/devices

.PHONY: build test signoff crossings clean

build: $(VENV)/installed
	for kit in $(KITS); do $(VENV)/bin/arupix build specs/faps_$$kit.yaml || exit 1; done

# The cache is off because CI may run with an empty HOME, where pip would write its cache into the
# project folder.
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -e '.[test]'
	touch $@

# The device tables are named by an absolute folder, so that signoff's copies of the project read those that
# pytest and the spec run have characterised. A copy leaves large built files out once the project passes 3 GB.
test signoff: export ARUPIX_DEVICE_CACHE := $(DEVICES)

# The sizing tests run in a pytest of their own beside the rest of the suite, which keeps only one core busy.
# Each kit's signoff output is held back until the cost table of both runs is printed, so that the verdicts
# come last. The target fails when either pytest or either sign-off fails, or where the table cannot be made.
test: build
	$(VENV)/bin/python -m pytest -q tests/test_sizing.py > build/pytest_sizing.out 2>&1 & sizing=$$!; \
	status=0; \
	$(VENV)/bin/python -m pytest -q --ignore=tests/test_sizing.py || status=1; \
	wait $$sizing || status=1; \
	cat build/pytest_sizing.out; \
	exit $$status
	cat signoff/pending
	status=0; \
	for kit in $(KITS); do signoff run signoff/faps_$$kit.toml > build/signoff_$$kit.out 2>&1 || status=1; done; \
	$(VENV)/bin/arupix cost $(foreach kit,$(KITS),build/signoff/faps_$(kit)) || status=1; \
	for kit in $(KITS); do cat build/signoff_$$kit.out; done; \
	exit $$status

signoff: build
	status=0; for kit in $(KITS); do signoff run signoff/faps_$$kit.toml || status=1; done; exit $$status

# The crossing study runs outside CI, on the cells of the last sign-off run.
crossings: build
	for kit in $(KITS); do \
	  $(VENV)/bin/arupix crossings specs/faps_$$kit.yaml --processes 4 --folder build/crossings/$$kit \
	    --output build/crossings_$$kit.md || exit 1; \
	done

clean:
	rm -rf build
