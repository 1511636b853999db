CONFIG ?= signoff/orcbiquad.toml
BENCH ?= ac
CORNER ?= tt_027C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/orcbiquad_sync.sv rtl/orcbiquad_ctrl.sv

.PHONY: all cosim logic pytest sim run test corners pending clean

all: cosim

cosim: build/cosim/orcbiquad_ctrl_cosim.vvp

build/cosim/orcbiquad_ctrl_cosim.vvp: $(RTL) benches/cosim/orcbiquad_ctrl_cosim.sv benches/cosim/build.sh
	bash benches/cosim/build.sh

logic:
	mkdir -p build
	python3 benches/logic.py | tee build/logic.log
	grep -q '^failures = 0$$' build/logic.log
	grep -q '^unknown_outputs = 0$$' build/logic.log

pytest:
	python3 -m pytest -q tests

# one bench at one corner while designing
sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the filter at typical: f0, Q, gain, then the test-mode count and the chosen code
run: cosim
	signoff sim $(CONFIG) ac --corner tt_027C_1v80 --samples 0
	signoff sim $(CONFIG) trim --corner tt_027C_1v80 --samples 0

test: cosim logic pytest
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# every bench at every corner, outside CI
corners: cosim
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
