PYTHON ?= python3
CONFIG := signoff/mustel.toml
CORNER ?= tt

VERILOG_A := $(wildcard behavioural/*.va)
OSDI := $(patsubst behavioural/%.va,build/osdi/%.osdi,$(VERILOG_A))

.PHONY: all kit osdi sizing loop loop-corners test pytest signoff bench lock

# Everything from source, then the typical closed loop with its figures
all: kit osdi sizing loop

kit: build/kit/asap7_cells.sp

build/kit/asap7_cells.sp: mustel/kit.py
	$(PYTHON) -m mustel.kit

osdi: $(OSDI)

build/osdi/%.osdi: behavioural/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# Tables under build/sizing/, summary in doc/sizing.md
sizing: kit
	$(PYTHON) -m mustel.sizing.gmid
	$(PYTHON) -m mustel.sizing.fo4

loop: kit osdi
	signoff sim $(CONFIG) loop --corner tt

# The 500 ns transistor loop at ss and ff, outside sign-off (about an hour a corner)
loop-corners: kit osdi
	@mkdir -p build/work
	for corner in ss ff; do \
	  SIGNOFF_CORNER=$$corner SIGNOFF_DIR=build/work/loop-$$corner $(PYTHON) -m mustel.benches.loop --all-corners \
	    > build/work/loop-$$corner.txt 2>&1; echo "$$corner: exit $$?"; tail -n 20 build/work/loop-$$corner.txt; \
	done

# The test command: unit tests, then the whole sign-off and the open list
test: pytest signoff

pytest: kit osdi
	$(PYTHON) -m pytest -q tests

signoff: kit osdi
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# One bench at one corner while working, e.g. make bench BENCH=osc CORNER=ss
bench: kit osdi
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock
