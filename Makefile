PYTHON ?= python3
CONFIG := signoff/column_adc.toml
CORNER ?= tt
BENCH ?= column

.PHONY: all column sim rtl tables pytest signoff test mismatch clean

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

# Spread testbench with 100 mismatch samples at level 1024 and tt, outside CI, recorded under doc/records
MISMATCH_SAMPLES ?= 100
MISMATCH_JOBS ?= 3
mismatch: rtl
	signoff sim $(CONFIG) spread --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch
	$(PYTHON) tools/mismatch_record.py build/mismatch doc/records/mismatch_spread.md \
		--command "make mismatch MISMATCH_SAMPLES=$(MISMATCH_SAMPLES)"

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
