# ---------------------------------------------------------------- #
# Makefile  build, simulate and sign off the gonpeak macro         #
# ---------------------------------------------------------------- #

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIG  := signoff/gonpeak.toml

IVERILOG_FLAGS := -g2012 -Wall

.PHONY: all deps rtl sequencer-test sequencer-bench model-test flow main check test signoff pending oppoint plots clean

all: rtl

# ---------------------------------------------------------------- set-up
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ---------------------------------------------------------------- logic
rtl: build/rtl/gonpeak_sequencer.vvp

build/rtl/gonpeak_sequencer.vvp: rtl/gonpeak_sequencer.sv benches/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog $(IVERILOG_FLAGS) -o $@ -s gonpeak_sequencer_cosim $^

build/rtl/tb_gonpeak_sequencer.vvp: rtl/gonpeak_sequencer.sv tb/tb_gonpeak_sequencer.sv
	mkdir -p build/rtl
	iverilog $(IVERILOG_FLAGS) -o $@ -s tb_gonpeak_sequencer $^

sequencer-test: build/rtl/tb_gonpeak_sequencer.vvp
	vvp -n $<

# The sign-off bench takes the failure count as its figure, so a failing run must still
# print it; a run that stops early prints no count and fails on its own.
sequencer-bench: build/rtl/tb_gonpeak_sequencer.vvp
	vvp -n $< | grep -E '^(FAIL|failures)'

build/rtl/tb_gonpeak_model.vvp: rtl/gonpeak_model.sv rtl/gonpeak_sequencer.sv tb/tb_gonpeak_model.sv
	mkdir -p build/rtl
	iverilog $(IVERILOG_FLAGS) -o $@ -s tb_gonpeak_model $^

model-test: build/rtl/tb_gonpeak_model.vvp
	vvp -n $<

# ---------------------------------------------------------------- sequencer layout
flow:
	flow/run.sh

# ---------------------------------------------------------------- main job
# The typical-corner S-parameters and the wake-up of the whole macro.
main: rtl
	$(SIGNOFF) sim $(CONFIG) sparams wake --corner typ --samples 0 -j $(JOBS)

# ---------------------------------------------------------------- tests and sign-off
check: test pending signoff

test: sequencer-test model-test
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "---------------- signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------- design tables
oppoint:
	PYTHONPATH=. $(PYTHON) benches/oppoint.py | tee doc/oppoint.txt

plots:
	PYTHONPATH=.:benches $(PYTHON) benches/plots.py

clean:
	rm -rf build
