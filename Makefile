PYTHON ?= python3
CONFIG := signoff/column_adc.toml
CORNER ?= tt
BENCH ?= column

.PHONY: all column sim rtl tables layout layout-png pytest signoff test crossings mismatch chain-mismatch edge-sweep edge-mismatch flow datasheet-plots clean

all: column

column: rtl layout
	signoff sim $(CONFIG) column --corner $(CORNER)

# One testbench at one corner, as in: make sim BENCH=chain CORNER=ss_cold
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

build/rtl/column_logic.vvp: rtl/column_logic.sv rtl/column_logic_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

rtl: build/rtl/column_logic.vvp

# The delay chain's GDS is rebuilt every time, since it takes under a second.
layout:
	$(PYTHON) layout/delay_chain.py build/layout/delay_chain.gds

layout-png: layout
	klayout -zz -r layout/render_png.py -rd gds=build/layout/delay_chain.gds -rd png=doc/delay_chain_layout.png

# Spread testbench with 100 mismatch samples at level 1024 and tt, outside CI, recorded under doc/records
MISMATCH_SAMPLES ?= 100
MISMATCH_JOBS ?= 3
mismatch: rtl layout
	signoff sim $(CONFIG) spread --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch
	$(PYTHON) tools/mismatch_record.py build/mismatch doc/records/mismatch_spread.md \
		--command "make mismatch MISMATCH_SAMPLES=$(MISMATCH_SAMPLES)"

# Chain testbench with 100 mismatch samples at tt, each at the nominal chain's vctrl, outside CI
chain-mismatch: layout
	signoff sim studies/mismatch.toml chain --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/chain_mismatch
	$(PYTHON) tools/mismatch_record.py build/chain_mismatch doc/records/chain_mismatch.md --bench chain \
		--command "make chain-mismatch MISMATCH_SAMPLES=$(MISMATCH_SAMPLES)"

# Outside CI: the arm window and delta at every corner and crossing, the flip swept across each edge
# at tt, ss_cold and both fast temperatures, and the edge testbench under mismatch, each recorded in
# doc/records. The fast corners are swept too because their arm window sits at the budget's lower end.
EDGE_RUNS := build/edge
EDGE_CONFIG := studies/edge_sweep.toml

edge-sweep: rtl layout
	rm -rf $(EDGE_RUNS)/sweep
	signoff sim $(EDGE_CONFIG) edge_window --corner tt,ss_cold,ff_hot -j 3 --out $(EDGE_RUNS)/sweep/window
	signoff sim $(EDGE_CONFIG) edge_window --corner ss_cold --at temp=85 --out $(EDGE_RUNS)/sweep/window_slow_hot
	signoff sim $(EDGE_CONFIG) edge_window --corner ff_hot --at temp=-40 --out $(EDGE_RUNS)/sweep/window_fast_cold
	signoff sim $(EDGE_CONFIG) edge_sweep --corner tt,ss_cold -j 2 --out $(EDGE_RUNS)/sweep/sweep
	signoff sim $(EDGE_CONFIG) edge_sweep --corner ff_hot --out $(EDGE_RUNS)/sweep/sweep_fast
	signoff sim $(EDGE_CONFIG) edge_sweep --corner ff_hot --at temp=-40 --out $(EDGE_RUNS)/sweep/sweep_fast_cold
	$(PYTHON) benches/edge_record.py sweep $(EDGE_RUNS)/sweep > $(EDGE_RUNS)/edge_sweep.md
	mkdir -p doc/records
	cp $(EDGE_RUNS)/edge_sweep.md doc/records/edge_sweep.md

# A failed sample is recorded too, and the target still fails.
edge-mismatch: rtl layout
	signoff sim $(CONFIG) edge --corner tt --samples 24 -j 2 --out $(EDGE_RUNS)/mismatch; status=$$?; \
	$(PYTHON) benches/edge_record.py mismatch $(EDGE_RUNS)/mismatch > $(EDGE_RUNS)/edge_mismatch.md && \
	mkdir -p doc/records && cp $(EDGE_RUNS)/edge_mismatch.md doc/records/edge_mismatch.md && exit $$status

# The logic through the stock OpenROAD flow, with its port delays from tap_latches runs at ss_cold and ff_hot
flow: layout
	signoff sim $(CONFIG) flow --corner tt

# Datasheet curves from the model and staircase testbenches of the last whole signoff run (make signoff)
SPEC_RUNS ?= build/signoff/column_adc/spec
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py $(SPEC_RUNS) doc

tables:
	$(PYTHON) tools/gmid_tables.py --jobs 2
	$(PYTHON) tools/delay_table.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run signoff/column_adc.toml
	signoff run signoff/delay_chain.toml

test: pytest signoff
	@echo "CPU of the bench runs (tools/ci_cpu.py):"
	$(PYTHON) tools/ci_cpu.py build/signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Blocks at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_hot,ff_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs
crossings: rtl layout
	signoff sim studies/crossings.toml autozero stability noise chain edge --corner $(CROSSINGS) --out build/crossings/blocks
	signoff sim studies/crossings.toml column --corner $(CROSSINGS) --at level=48,1840 --out build/crossings/column
	$(PYTHON) tools/crossings.py doc/crossings.md build/crossings/blocks build/crossings/column

clean:
	rm -rf build
