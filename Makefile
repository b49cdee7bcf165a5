# ------------------------------------------------------------------------------
# Makefile   ZINAP build, main job and tests
# ------------------------------------------------------------------------------
CONFIG  := signoff/zinap.toml
REGFILE := signoff/regfile.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
GDSTK   := $(VENV)/.gdstk
GDS     := build/gds/zinap_regfile.gds
CORNERS := tt ss_cold ff_hot

.PHONY: program test unit signoff checks crossings tables figures layout \
        layout-png sar-bench sar-flow model-linearity model-trim sobel-png clean

# main job: the example program at typical, C against IN
program: layout
	signoff sim $(CONFIG) program --corner tt

# everything CI runs; the rows simulate the extracted register file
test: unit signoff

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# The two configurations share no files, so the register file's runs in the
# background while the whole element's holds the terminal. Both verdicts print.
signoff: layout
	@mkdir -p build
	signoff run $(REGFILE) > build/signoff_regfile.log 2>&1 & regfile=$$!; \
	signoff run $(CONFIG); element=$$?; \
	wait $$regfile; status=$$?; \
	echo "== signoff run $(REGFILE)"; cat build/signoff_regfile.log; \
	[ $$element -eq 0 ] && [ $$status -eq 0 ]

# own checks at the three corners: multiplier ratio and compare signs
checks: layout
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) multiplier --corner $$corner || exit 1; \
	    signoff sim $(CONFIG) compare --corner $$corner || exit 1; \
	done

# register file layout (build/gds) and its picture for the datasheet
layout: $(GDSTK)
	$(PYTHON) layout/zinap_regfile.py

layout-png: layout
	GDS=$(GDS) PNG=doc/zinap_regfile_layout.png klayout -zz -r layout/layout_png.py

# datasheet plots from the benches (doc/*.png), outside CI
FIGURE_CORES ?= 2

figures: layout-png sobel-png
	$(PYTHON) doc/figures/make_figures.py -j $(FIGURE_CORES)

# trim search: testbench and reset test in Icarus, then the stock flow
sar-bench:
	signoff sim $(CONFIG) sar_bench --out build/sim_sar_bench -j 2

sar-flow:
	signoff sim $(CONFIG) sar_flow --out build/sim_sar_flow -j 2

# crossed corners, outside CI: records for the design notes, sections 4 and 8
CROSSINGS   := corners/crossings.toml
CROSS_ALL   := ss_hot_low,ff_cold_high,ff_hot_low,sf_cold_low,sf_hot_low,fs_cold_low,fs_hot_low,tt_rc_wcs,tt_rc_bcs
CROSS_HOT   := ss_hot_low,ff_hot_low,sf_hot_low,fs_hot_low

crossings: layout
	signoff validate $(CROSSINGS)
	signoff sim $(CROSSINGS) transfer compare --corner $(CROSS_ALL) --samples 0 --out build/sim_crossings_transfer -j 2
	signoff sim $(CROSSINGS) multiplier comparator --corner $(CROSS_ALL) --samples 0 --out build/sim_crossings_multiplier -j 2
	signoff sim $(CROSSINGS) droop --corner $(CROSS_HOT) --samples 0 --out build/sim_crossings_droop -j 2
	signoff sim $(CROSSINGS) trim --corner $(CROSS_ALL) --samples 0 --out build/sim_crossings_trim -j 2
	signoff sim $(CROSSINGS) trim_compare --corner tt --samples 0 --at core=0,1 --out build/sim_crossings_trim_compare -j 2

# model records outside CI; the linearity takes the parameters that the model
# bench fits at tt
MODEL_RUN := build/sim_model_records
SOBEL_RUN := build/sim_sobel_png

model-linearity: layout
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN) -j 1
	$(PYTHON) model/records.py linearity $(MODEL_RUN)/spec/model/tt/parameters.json --steps 1000

model-trim: $(PYTHON)
	$(PYTHON) model/records.py trim --count 1000 --seed 1

# Sobel edge maps for the datasheet
sobel-png: layout
	signoff sim $(CONFIG) sobel --corner tt --out $(SOBEL_RUN) -j 1
	$(PYTHON) model/sobel_png.py $(SOBEL_RUN)/spec/sobel/tt/sobel_maps.npz doc/sobel_maps.png

# sizing tables (tables/*.txt)
tables: $(PYTHON)
	$(PYTHON) tables/make_tables.py

$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir numpy scipy matplotlib pytest

$(GDSTK): $(PYTHON)
	$(VENV)/bin/pip install --quiet --no-cache-dir gdstk
	touch $@

clean:
	rm -rf build
