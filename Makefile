# skold build and test

CARGO ?= cargo
SIGNOFF ?= signoff
SPEC ?= specs/cdc.toml
SKOLD := target/release/skold
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all tool views gds netlists unit pytest signoff test clean

all: views

tool:
	$(CARGO) build --release --locked

# netlists, GDS and LEF of every cell into build/
views: tool
	$(SKOLD) build --spec $(SPEC) --out build

gds: views

# refresh the committed netlists after a change of the spec or the generators
netlists: views
	cp build/netlists/*.spice netlists/

unit:
	$(CARGO) test --release --locked

# KLayout's Python module comes from PYTHON_EXE, pytest from PyPI
$(PYTHON):
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir pytest==9.2.0

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q checks

# signoff's verdict decides; the open items are printed either way
signoff: views
	@status=0; $(SIGNOFF) run signoff/cdc.toml || status=$$?; \
	echo "open items in signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true; \
	exit $$status

test: unit pytest views signoff

clean:
	rm -rf build target
