PYTHON ?= python3
CONFIG := signoff/column_adc.toml
CORNER ?= tt
BENCH ?= column

.PHONY: all column sim rtl tables layout layout-png pytest signoff test crossings mismatch chain-mismatch clean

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

tables:
	$(PYTHON) tools/gmid_tables.py --jobs 2
	$(PYTHON) tools/delay_table.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run signoff/column_adc.toml
	signoff run signoff/delay_chain.toml

test: pytest signoff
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
