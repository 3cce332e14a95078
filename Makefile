PYTHON ?= python3
CONFIG := signoff/mustel.toml
CORNER ?= tt

VERILOG_A := $(wildcard behavioural/*.va)
OSDI := $(patsubst behavioural/%.va,build/osdi/%.osdi,$(VERILOG_A))

.PHONY: all kit osdi sizing loop loop-full loop-corners crossings start-crossings wire-report ring-noise flow datasheet test pytest \
	signoff bench lock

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

# The 500 ns closed loop on transistors from the preset, outside CI (about an hour of one core a corner).
# Its figures, failures too, go to build/work/loop-full-CORNER.txt.
loop-full: kit osdi
	@mkdir -p build/work
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/work/loop-full-$(CORNER) $(PYTHON) -m mustel.benches.loop --full \
	  > build/work/loop-full-$(CORNER).txt 2>&1; status=$$?; cat build/work/loop-full-$(CORNER).txt; exit $$status

# The same at ss and ff
loop-corners: kit osdi
	status=0; for corner in ss ff; do $(MAKE) --no-print-directory loop-full CORNER=$$corner || status=1; done; \
	  exit $$status

# Block benches at the four crossings outside the signed-off corners, two runs at a time, outside CI.
# Records and summary.md go to build/work/crossings/. CROSSINGS="--benches ring" runs the ring bench.
crossings: kit osdi
	$(PYTHON) -m mustel.crossings $(CROSSINGS)

# The start bench's cold start at every process corner and each end of the supply and temperature range, four
# runs at a time, outside CI. Records and summary.md go to build/work/crossings/.
start-crossings: kit osdi
	$(PYTHON) -m mustel.crossings --cases $$($(PYTHON) -c "from mustel import crossings; print(*crossings.SUPPLY_CASES)") \
	  --benches start --jobs 4

# The osc, quad, loop and model benches at every corner with 1x and 2x oscillator wire loads, outside CI.
# Records go to build/work/wire/ and the table to doc/notes/wire_loads.md.
wire-report: kit osdi
	$(PYTHON) -m mustel.wire_report $(WIRE)

# The ring's impulse sensitivity and device noise at 4.0 GHz, outside CI. Run with -j3 for the three corners at
# once; each corner's figures, failures too, go to build/work/ring_noise_CORNER.txt.
ring-noise: ring-noise-tt ring-noise-ss ring-noise-ff

ring-noise-%: kit osdi
	@mkdir -p build/work
	SIGNOFF_CORNER=$* $(PYTHON) -m mustel.noise.ring_noise > build/work/ring_noise_$*.txt 2>&1; status=$$?; \
	  cat build/work/ring_noise_$*.txt; exit $$status

# The logic through the stock ASAP7 OpenROAD flow, with the routed layout drawn to doc/plots/logic_layout.png.
# Its files go to build/work/flow/run.
flow:
	SIGNOFF_DIR=build/work/flow/run $(PYTHON) flow/run.py --plot doc/plots/logic_layout.png

# doc/datasheet.md from the report of a whole sign-off run, e.g.
# make datasheet REPORT=build/signoff/mustel RUN="fresh-clone .ci/run of commit abc1234"
REPORT ?= build/signoff/mustel
datasheet:
	$(PYTHON) -m mustel.plots noise $(REPORT)/spec/jitter/ss
	$(PYTHON) -m mustel.datasheet $(REPORT) "$(RUN)"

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

# Verilator library of the control logic for d_cosim, and the Verilog-A models of the logic bench
LOGIC_SOURCES := tb/control_cosim.v $(sort $(wildcard rtl/*.sv))

.PHONY: logic
logic: osdi build/logic/control_cosim.so

build/logic/control_cosim.so: $(LOGIC_SOURCES)
	rm -rf build/logic
	mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- --top-module control_cosim $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/logic/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }
