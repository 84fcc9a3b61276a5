# skold build and test

CARGO ?= cargo
SIGNOFF ?= signoff
SPEC ?= specs/cdc.toml
SKOLD := target/release/skold
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all tool size noise views gds tables netlists reports unit pytest guard-ring peer check-op check-ota check-switches crossings signoff test clean

all: views tables noise

tool:
	$(CARGO) build --release --locked

# gm/ID tables of the spec's corners, and the switches' leakage and on tables, about a minute on two cores
TABLES := build/tables/tt/sg13_hv_nmos.csv
tables: $(TABLES)

$(TABLES): $(SPEC) src/sim.rs $(wildcard src/tables/*.rs) signoff/cdc.limits.toml | tool
	$(SKOLD) tables --spec $(SPEC) --out build/tables

# OTA and switch sizes from the tables, with the reason for each
SIZING := build/sizing.json
size: $(SIZING)

$(SIZING): $(SPEC) $(TABLES) $(wildcard src/size/*.rs) | tool
	$(SKOLD) size --spec $(SPEC) --tables build/tables --out $(SIZING)

# noise budget at the spec's corners, its page and the parameters of the noise benches
noise: tool $(SIZING)
	$(SKOLD) noise --spec $(SPEC) --sizing $(SIZING) --tables build/tables --out build/noise.json --report build/doc/noise.md --parameters build/noise/network.spice

# netlists, GDS and LEF of every cell into build/
views: tool $(SIZING)
	$(SKOLD) build --spec $(SPEC) --out build --sizing $(SIZING)

gds: views

# table predictions against ngspice .op, written to build/doc/gmid-tables.md
check-op: tables
	$(SKOLD) check-op --points tests/cases/op_points.toml --tables build/tables --report build/doc/gmid-tables.md

# sizing predictions of every OTA device against ngspice .op, written to build/doc/ota-op.md
check-ota: views
	$(SKOLD) check-ota --spec $(SPEC) --sizing $(SIZING) --netlists netlists --report build/doc/ota-op.md

# every switch's on-resistance and leakage in ngspice against its limits, written to build/doc/switches.md
check-switches: views
	$(SKOLD) check-switches --spec $(SPEC) --sizing $(SIZING) --netlists netlists --report build/doc/switches.md

# refresh the committed netlists after a change of the spec or the generators
netlists: views
	cp build/netlists/*.spice netlists/

# refresh the committed reports, which signoff holds to a fresh build
REPORTS := gmid-tables.md ota-op.md peer-pcells.md noise.md switches.md
reports: check-op check-ota peer noise check-switches
	cp $(addprefix build/doc/,$(REPORTS)) doc/

unit:
	$(CARGO) test --release --locked

# KLayout's Python module and numpy come from PYTHON_EXE, the rest from PyPI. The stamp holds
# the pins, so that a venv from an older pin list is brought up to date.
PIP_PINS := pytest==9.2.0 numpy==2.4.6 scipy==1.17.1 pydsm==0.15.2
VENV_STAMP := $(VENV)/pins

$(VENV_STAMP): Makefile
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir $(PIP_PINS)
	echo $(PIP_PINS) > $@

pytest: $(VENV_STAMP) views
	$(PYTHON) -m pytest -q checks post/tests benches studies

# substrate ring of the tswitch, on the GDS just built
guard-ring: views $(VENV_STAMP)
	$(PYTHON) checks/guard_ring.py build/gds/tswitch.gds

# skold's devices against the kit's PCells, written to build/doc/peer-pcells.md
peer: tool
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r checks/peer.py -rd skold=$(SKOLD) -rd out=build/doc/peer-pcells.md -rd pending=signoff/pending

# each block's shortest bench at the six crossings of the locked corners, outside CI
CROSSING_BENCHES := ota_gain tswitch_inj bias_out clkgen edrv cmp_decide cmp_leak
crossings: views $(VENV_STAMP)
	$(PYTHON) studies/crossings.py $(CROSSING_BENCHES) --jobs 2

# signoff's verdict decides; the open items are printed either way
signoff: views noise check-op check-ota check-switches peer
	@status=0; $(SIGNOFF) run signoff/cdc.toml || status=$$?; \
	echo "open items in signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true; \
	exit $$status

test: views tables noise unit pytest check-op check-ota check-switches guard-ring peer signoff

clean:
	rm -rf build target
