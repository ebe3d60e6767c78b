PYTHON ?= python3
CONFIG := signoff/column_adc.toml
CORNER ?= tt
BENCH ?= column

.PHONY: all column sim rtl tables pytest signoff test clean edge-sweep edge-mismatch

all: column

column: rtl
	signoff sim $(CONFIG) column --corner $(CORNER)

# One testbench at one corner, as in: make sim BENCH=chain CORNER=ss_cold
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

build/rtl/column_logic.vvp: rtl/column_logic.sv rtl/column_logic_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

rtl: build/rtl/column_logic.vvp

# Outside CI: the arm window and delta at every corner and crossing, the flip swept across each edge
# at tt, ss_cold and both fast temperatures, and the edge testbench under mismatch, each recorded in
# doc/records. The fast corners are swept too because their arm window sits at the budget's lower end.
EDGE_RUNS := build/edge
EDGE_CONFIG := benches/edge_sweep.toml

edge-sweep: rtl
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
edge-mismatch: rtl
	signoff sim $(CONFIG) edge --corner tt --samples 24 -j 2 --out $(EDGE_RUNS)/mismatch; status=$$?; \
	$(PYTHON) benches/edge_record.py mismatch $(EDGE_RUNS)/mismatch > $(EDGE_RUNS)/edge_mismatch.md && \
	mkdir -p doc/records && cp $(EDGE_RUNS)/edge_mismatch.md doc/records/edge_mismatch.md && exit $$status

tables:
	$(PYTHON) tools/gmid_tables.py --jobs 2
	$(PYTHON) tools/delay_table.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

test: pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
