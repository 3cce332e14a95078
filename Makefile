PYTHON ?= python3
CONFIG := signoff/mustel.toml
CORNER ?= tt

.PHONY: all kit test signoff check sizing bench lock

all: kit

kit: build/kit/asap7_cells.sp

build/kit/asap7_cells.sp: mustel/kit.py
	$(PYTHON) -m mustel.kit

test: kit
	$(PYTHON) -m pytest -q tests

signoff: kit
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff

sizing: kit
	$(PYTHON) -m mustel.sizing.gmid
	$(PYTHON) -m mustel.sizing.fo4

# One bench at one corner while working, e.g. make bench BENCH=osc CORNER=ss
bench: kit
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock
