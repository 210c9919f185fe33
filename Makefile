VENV := build/venv
SPEC := specs/faps_sky130.yaml
CONFIG := signoff/faps_sky130.toml

.PHONY: build test signoff clean

build: $(VENV)/installed
	$(VENV)/bin/arupix build $(SPEC)

# The cache is off because CI may run with an empty HOME, where pip would write its cache into the
# project folder.
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -e '.[test]'
	touch $@

test: build
	$(VENV)/bin/python -m pytest -q
	cat signoff/pending
	signoff run $(CONFIG)

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
