# sumtrip make targets

PYTHON ?= python3
CORNER ?= tt
TEMP ?=
LEVEL ?= 1.560
NGSPICE_SCRIPTS ?= $(shell dirname $$(dirname $$(command -v ngspice)))/share/ngspice/scripts

COSIM := build/cosim/trim_cosim.so

.PHONY: all cosim model model-records elt gmid headroom test typ trim cases blocks signoff results tempco-mismatch crossings core core-png datasheet clean

all: cosim model

# trim logic for d_cosim, built by Verilator through ngspice's vlnggen
cosim: $(COSIM)

$(COSIM): rtl/trim_cosim.v rtl/trim_sar.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/trim_cosim.v rtl/trim_sar.sv build/cosim/
	cd build/cosim && ngspice -b $(NGSPICE_SCRIPTS)/vlnggen trim_cosim.v trim_sar.sv > vlnggen.log 2>&1
	test -f $(COSIM)

# behavioural model and its benches, built by Icarus; Verilator lints the model
MODEL_SOURCES := rtl/sumtrip_model.sv rtl/trim_sar.sv
MODEL_BENCHES := model_search model_records logic_bench logic_reset

model: $(MODEL_BENCHES:%=build/model/%.vvp)

build/model/%.vvp: benches/sv/%.sv $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(MODEL_SOURCES) $<
	verilator --lint-only rtl/sumtrip_model.sv --top-module sumtrip_model

# long records on the model with tables from block runs, too long for CI; RUN names the run
model-records: model
	$(PYTHON) scripts/model_records.py --run "$(RUN)"

# ring NMOS menu (gdstk, Magic, netgen) and gm/ID, fT and delay tables
elt:
	$(PYTHON) scripts/elt_menu.py --out tables/elt.csv

gmid:
	$(PYTHON) scripts/gmid.py --menu tables/elt.csv --out tables
	$(MAKE) headroom

headroom:
	$(PYTHON) scripts/headroom.py --out doc/headroom.rst

test:
	$(PYTHON) -m pytest -q tests

# whole macro on transistors with the logic in the loop
typ: cosim
	CORNER=$(CORNER) TEMP=$(TEMP) $(PYTHON) benches/typ.py --workdir runs/typ_$(CORNER)

trim: cosim
	CORNER=$(CORNER) TEMP=$(TEMP) $(PYTHON) benches/trim.py --level $(LEVEL) --workdir runs/trim_$(CORNER)$(TEMP)_$(LEVEL)

# design-review cases: steady brown-out staircase and supply dropouts of 1 us to 1 ms
cases:
	$(PYTHON) scripts/block.py benches/stairs.sp --corner $(CORNER) --workdir runs/cases_$(CORNER)/stairs | grep -E '^resetb_max_pct'
	for drop in 1 10 100 1000; do \
		$(PYTHON) scripts/block.py benches/dropout.sp --corner $(CORNER) --param drop_us=$$drop \
			--workdir runs/cases_$(CORNER)/drop$$drop | grep -E '^(resetb_max_pct|release_us)' || exit 1; \
	done

# every block bench at one corner
blocks:
	for deck in benches/blocks/*.sp; do \
		$(PYTHON) scripts/block.py $$deck --corner $(CORNER) --workdir runs/blocks_$(CORNER) || exit 1; \
	done

# frozen-code threshold over mismatch samples, too long for CI; RUN names the run in doc/
tempco-mismatch: cosim
	$(PYTHON) scripts/tempco_mismatch.py --run "$(RUN)"

# each block's bench at the crossed corners, too long for CI; RUN names the run in doc/
crossings:
	$(PYTHON) scripts/crossings.py --run "$(RUN)"

# the drawn core: one gdstk script a cell
CORE_CELLS := cmp bias rdy

core: $(CORE_CELLS:%=build/gds/sumtrip_%.gds)

build/gds/sumtrip_%.gds: scripts/core_%.py scripts/devices.py scripts/ring_nmos.py
	mkdir -p build/gds
	$(PYTHON) scripts/core_$*.py --out $@

core-png: core
	for cell in $(CORE_CELLS); do \
		klayout -zz -r scripts/layout_png.py -rd gds=build/gds/sumtrip_$$cell.gds -rd out=doc/sumtrip_$$cell.png || exit 1; \
	done

signoff: cosim model core
	mkdir -p build
	signoff run signoff/sumtrip_core.toml > build/signoff_core.log 2>&1; status=$$?; cat build/signoff_core.log; \
	signoff run signoff/sumtrip.toml > build/signoff.log 2>&1; macro=$$?; cat build/signoff.log; \
	test $$status -eq 0 -a $$macro -eq 0

# doc/results.rst from the last sign-off run; RUN names it and CI_MINUTES is its length
results:
	$(PYTHON) scripts/results.py --run "$(RUN)" --ci-minutes $(CI_MINUTES)

# doc/datasheet.rst and its plots from the last sign-off and the model records; RUN names the
# sign-off run, and SIGNOFF_RUN is its folder (a clean clone's build/signoff, for one)
SIGNOFF_RUN ?= build/signoff

datasheet:
	$(PYTHON) scripts/datasheet.py --run "$(RUN)" --signoff $(SIGNOFF_RUN)/sumtrip --core $(SIGNOFF_RUN)/sumtrip_core

clean:
	rm -rf build runs
