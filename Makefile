CONFIG ?= signoff/orcbiquad.toml
BENCH ?= ac
CORNER ?= tt_027C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/orcbiquad_sync.sv rtl/orcbiquad_search_choice.sv rtl/orcbiquad_ctrl.sv
RTL_INCLUDES := rtl/orcbiquad_search_thresholds.svh
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

RUN ?= build/signoff/orcbiquad
JOBS ?= 2
MODEL_JOBS ?= 3
MODEL_CORNERS := tt_027C_1v80,ss_n40C_1v62,ff_125C_1v98,ss_n40C_1v62_rcnom,ff_125C_1v62,ss_027C_1v80_rclow,ff_027C_1v80_rchigh

.PHONY: all cosim layout logic pytest sim run test corners blocks mismatch-budget crossings osc-mismatch trim-mismatch cm-trace wake flow oscillator-table search-thresholds model-corners nodesets datasheet pending clean

all: cosim

cosim: build/cosim/orcbiquad_ctrl_cosim.vvp

build/cosim/orcbiquad_ctrl_cosim.vvp: $(RTL) $(RTL_INCLUDES) benches/cosim/orcbiquad_ctrl_cosim.sv benches/cosim/build.sh
	bash benches/cosim/build.sh

logic:
	mkdir -p build
	python3 benches/logic.py | tee build/logic.log
	grep -q '^failures = 0$$' build/logic.log
	grep -q '^unknown_outputs = 0$$' build/logic.log

pytest:
	python3 -m pytest -q tests

# one bench at one corner while designing
sim: cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the filter at typical: f0, Q, gain, then the test-mode count and the chosen code
run: cosim layout
	signoff sim $(CONFIG) ac --corner tt_027C_1v80 --samples 0
	signoff sim $(CONFIG) trim --corner tt_027C_1v80 --samples 0

test: cosim layout logic pytest
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# every bench at every corner, outside CI
corners: cosim layout
	signoff run $(CONFIG)

# block decks at the three corners: unit operating point, ngm ratio, ngm amplitude and the tuning mux
blocks:
	for corner in tt_027C_1v80 ss_n40C_1v62 ff_125C_1v98; do \
	  signoff sim benches/blocks/blocks.toml unit_op --corner $$corner --samples 0 --schematic --out build/blocks/unit_op_$$corner || exit 1; \
	  signoff sim benches/blocks/blocks.toml ngm_ratio --corner $$corner --samples 0 --schematic --out build/blocks/ngm_ratio_$$corner || exit 1; \
	  signoff sim benches/blocks/blocks.toml ngm_amplitude --corner $$corner --samples 0 --schematic --out build/blocks/ngm_amplitude_$$corner || exit 1; \
	  signoff sim benches/blocks/blocks.toml tune_mux --corner $$corner --samples 0 --schematic --out build/blocks/tune_mux_$$corner || exit 1; \
	done

# threshold and current spread of each device geometry in the f0 path, two mismatch draws at each corner
benches/blocks/device_mismatch.sp: benches/blocks/device_mismatch.py
	python3 benches/blocks/device_mismatch.py

mismatch-budget: benches/blocks/device_mismatch.sp
	for corner in tt_027C_1v80 ss_n40C_1v62 ff_125C_1v98; do \
	  signoff sim benches/blocks/blocks.toml device_mismatch --corner $$corner --samples 2 -j 1 --schematic --out build/mismatch/$$corner || exit 1; \
	done

# common-mode shift per millivolt of threshold offset of each device, at typical
cm-trace:
	signoff sim benches/blocks/blocks.toml cm_trace --corner tt_027C_1v80 --samples 0 --schematic --out build/blocks/cm_trace

# gm_integrator drawn by its klayout.db script
layout:
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/gm_integrator.py build/gds/gm_integrator.gds

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: cosim layout
	signoff run benches/crossings.toml

# the trim with five mismatch samples at the slow and fast corners and at ff, 125 c, 1.62 v, outside CI
trim-mismatch: cosim layout
	signoff run benches/trim_mismatch.toml

# test-mode start-up and amplitude in five mismatch samples at each corner, outside CI
osc-mismatch: cosim layout
	for corner in tt_027C_1v80 ss_n40C_1v62 ff_125C_1v98; do \
	  signoff sim $(CONFIG) osc --corner $$corner --samples 5 -j $(JOBS) --out build/osc_mismatch/$$corner || exit 1; \
	done

# wake-up from pd at four and four and at eight and eight units, and the hold
# nodes' leakage in pd, outside CI
wake: cosim layout
	for units in 4 8; do \
	  signoff sim $(CONFIG) idd --samples 0 --at units3=$$units --at units4=$$units -j $(JOBS) --out build/wake/units$$units || exit 1; \
	done
	signoff sim benches/blocks/blocks.toml hold_leakage --corner tt_027C_1v80,ss_n40C_1v62,ff_125C_1v98 --samples 0 --schematic -j $(JOBS) --out build/wake/hold_leakage

# orcbiquad_ctrl through the stock OpenROAD flow, sky130hd at the slow and fast corners
flow:
	python3 flow/run.py

# nodesets of the filter's operating point at the three corners, written into
# benches/harness/nodesets.spice; rerun after any change to a cell
nodesets: layout
	signoff sim benches/nodesets.toml nodesets --corner tt_027C_1v80,ss_n40C_1v62,ff_125C_1v98 --samples 0 -j 3 --out build/nodesets
	python3 benches/nodesets.py build/nodesets

# oscillator table from the centre of the model's three corners, written into model/orcbiquad
oscillator-table: cosim layout
	signoff sim $(CONFIG) model --corner tt_027C_1v80,ss_n40C_1v62,ff_125C_1v98 --samples 0 -j $(MODEL_JOBS) --out build/model_table
	python3 benches/model.py --table build/model_table
	python3 doc/tester_tables.py
	python3 model/orcbiquad/search_thresholds.py

# count thresholds of the on-chip search from the tester procedure, written into rtl/
search-thresholds:
	python3 model/orcbiquad/search_thresholds.py

# model against the transistors' test mode at the corners and crossings, outside CI
model-corners: cosim layout
	signoff sim benches/model_corners.toml model osc --corner $(MODEL_CORNERS) --samples 0 -j $(MODEL_JOBS) --out build/model_corners/run
	python3 benches/model_corners.py build/model_corners/run --rst doc/model_corners.rst

# datasheet tables and plots from a finished sign-off run
datasheet:
	python3 doc/datasheet.py $(RUN)

pending:
	@cat signoff/pending

clean:
	rm -rf build
