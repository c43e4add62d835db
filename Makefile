PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR := /tmp

DRAWN := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/kit.py layout/picture.py,$(wildcard layout/*.py)))
BUILT := build/sar_logic.vvp build/sar_logic_cells.sp build/directed_stimulus.sp build/power_stimulus.sp $(DRAWN)

.PHONY: all build test pytest signoff pending column flow sweep ripple-phases ripple-edges mismatch blocks crossed linearity picture summary clean

all: build column

build: $(BUILT)

# LOGIC
build/sar_logic.vvp: rtl/sar_logic.sv bench/sar_logic_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s sar_logic_cosim $^

build/sar_logic.json: rtl/sar_logic.sv flow/synth.tcl
	@mkdir -p build
	yosys -q -c flow/synth.tcl -- $< $@ > build/synth.log

build/sar_logic_cells.sp: build/sar_logic.json luzsum/cells_netlist.py
	$(PYTHON) -m luzsum.cells_netlist $< $@

# LAYOUT
# Each drawn block has one script; layout/kit.py holds the layers and shapes they share.
build/gds/%.gds: layout/%.py layout/kit.py
	$${PYTHON_EXE:-python3} layout/$*.py $@

# STIMULUS
build/directed_stimulus.sp: tests/cases/directed.csv luzsum/directed.py
	$(PYTHON) -m luzsum.directed $< $@

build/power_stimulus.sp: tests/cases/power.csv luzsum/directed.py
	$(PYTHON) -m luzsum.directed $< $@

# RUNS
column: build
	$(SIGNOFF) sim signoff/luzsum.toml column --corner tt
	@cat build/signoff/luzsum.sim.column/spec/column/tt/post.log

# times runs in the recipe's own shell, since a subshell counts its children from zero.
test: build
	@start=$$(date +%s); \
	status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "make test took $$(( $$(date +%s) - start )) s"; \
	times > build/test_times.txt; \
	$(PYTHON) -m luzsum.cpu --times build/test_times.txt || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# The column's configuration runs beside the blocks' own, whose runs are short, and its log is
# printed once it ends.
COLUMN_CONFIG := signoff/luzsum.toml
signoff: build
	@status=0; \
	$(SIGNOFF) run $(COLUMN_CONFIG) > build/signoff_column.log 2>&1 & column=$$!; \
	for config in $(filter-out $(COLUMN_CONFIG),$(CONFIGS)); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	wait $$column || status=1; \
	echo "== $(SIGNOFF) run $(COLUMN_CONFIG)"; \
	cat build/signoff_column.log; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

blocks: build
	$(SIGNOFF) sim signoff/luzsum.toml switches comparator phase_generator cdac_settling --corner tt,ss_cold,ff_hot

flow:
	bash flow/run.sh

# The first cut's records (doc/sweep/tt.csv, ss_cold.csv, ff_hot.csv) came from the schematic with
# estimated wire loads, which left it when the core was drawn; the sweep now lumps the extracted loads in.
sweep: build
	$(SIGNOFF) extract signoff/mac_core.toml mac_core
	$(SIGNOFF) sim signoff/luzsum.toml sweep_extracted --corner tt,ss_cold,ff_hot --schematic -j 1
	$(SIGNOFF) sim signoff/mac_core.toml core --corner tt --out build/sweep_core/extracted
	$(SIGNOFF) sim signoff/mac_core.toml core --corner tt --schematic --out build/sweep_core/schematic
	$(SIGNOFF) sim signoff/luzsum.toml sweep_effective --corner tt --schematic
	$(PYTHON) -m luzsum.sweep --plot doc/plots/sweep.png --records doc/sweep/tt.csv doc/sweep/tt_extracted_loads.csv doc/sweep/ss_cold_extracted_loads.csv doc/sweep/ff_hot_extracted_loads.csv doc/sweep/tt_effective_loads.csv

ripple-phases: build
	$(SIGNOFF) sim signoff/luzsum.toml ripple_phases --corner tt,ss_cold,ff_hot -j 1

# The table at the end of each corner's log is the record.
ripple-edges: build
	$(SIGNOFF) sim signoff/luzsum.toml ripple_edges --corner tt,ss_cold,ff_hot -j 1 --out build/ripple_edges
	@{ echo "Written by make ripple-edges from the ripple bench at the edges 50.00 and 56.25 ns."; \
	for corner in tt ss_cold ff_hot; do echo; echo "$$corner"; \
		sed -n '/^level  quiet/,/^code_shift_lsb/p' build/ripple_edges/spec/ripple_edges/$$corner/command.log; \
	done; } > doc/ripple_phases/edges.txt

CROSSED_BENCHES := core switches phase_generator buffer comparator cdac_settling

crossed: build
	-$(SIGNOFF) sim bench/crossed.toml $(CROSSED_BENCHES) -j 2 --out build/crossed
	$(PYTHON) -m luzsum.crossed --values build/crossed/spec/values.csv --config bench/crossed.toml --record doc/crossed_corners.md

# The dashes keep a failed run from stopping the record. luzsum.mismatch lists every failed sample and then exits non-zero.
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS ?= 2
mismatch: build
	-$(SIGNOFF) sim signoff/luzsum.toml offset --corner ss_cold --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch/offset_ss_cold
	-$(SIGNOFF) sim signoff/luzsum.toml offset --corner ff_hot --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch/offset_ff_hot
	-$(SIGNOFF) sim signoff/luzsum.toml buffer_offset --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch/buffer_offset_tt
	-$(SIGNOFF) sim signoff/luzsum.toml comparator --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch/comparator_tt
	$(PYTHON) -m luzsum.mismatch --runs build/mismatch --samples $(MISMATCH_SAMPLES) --output doc/mismatch.md

# Each corner's parameters come from its own model_fit run. The plot needs matplotlib.
LINEARITY_CORNERS := tt ss_cold ff_hot
LINEARITY_FRAMES ?= 100000
linearity: build
	for corner in $(LINEARITY_CORNERS); do \
		$(SIGNOFF) sim signoff/luzsum.toml model_fit --corner $$corner --out build/linearity/$$corner || exit 1; \
	done
	$(PYTHON) -m luzsum.linearity --runs build/linearity --corners $(LINEARITY_CORNERS) --frames $(LINEARITY_FRAMES) --seed 1 \
		--record doc/linearity.md --plot doc/plots/linearity.png --transfer-plot doc/plots/transfer.png

picture: $(DRAWN)
	for gds in $(DRAWN); do $${PYTHON_EXE:-python3} layout/picture.py $$gds doc/plots/$$(basename $$gds .gds).png || exit 1; done

summary: $(DRAWN)
	$(PYTHON) -m luzsum.summary
	$${PYTHON_EXE:-python3} -m luzsum.area

clean:
	rm -rf build
