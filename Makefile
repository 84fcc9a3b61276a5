# skold build and test

CARGO ?= cargo
SIGNOFF ?= signoff
SPEC ?= specs/cdc.toml
SKOLD := target/release/skold

.PHONY: all tool views gds netlists unit signoff test clean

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

# signoff's verdict decides; the open items are printed either way
signoff: views
	@status=0; $(SIGNOFF) run signoff/cdc.toml || status=$$?; \
	echo "open items in signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true; \
	exit $$status

test: unit views signoff

clean:
	rm -rf build target
