# ---------------------------------------------------------------- #
# Makefile  build, simulate and sign off the gonpeak macro         #
# ---------------------------------------------------------------- #

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIG  := signoff/gonpeak.toml
DRAWN   := lna_core output_buffer tune_dac bias_gen
# signoff counts a bench run as one job, but the stability and model runs each run up to nine decks
# side by side at nice 19 (benches/rfdeck.py). The five wake transients, the longest single
# runs, come after sparams, stability and startup in signoff's order, so the macro's run takes
# twice as many jobs as cores: every wake run starts within the first minutes and keeps a core.
MACRO_JOBS ?= $(shell echo $$((2 * $(JOBS))))

IVERILOG_FLAGS := -g2012 -Wall

.PHONY: all deps rtl sequencer-test sequencer-bench model-test flow main check test signoff pending oppoint model-report plots clean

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

# ---------------------------------------------------------------- drawn layout
# The scripts read their sizes from spice/ on every run, so they always run.
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-core layout-buffer layout-dac layout-bias layout-plot

layout: layout-core layout-buffer layout-dac layout-bias

layout-core:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/lna_core.py

layout-buffer:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/output_buffer.py

layout-dac:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/tune_dac.py

layout-bias:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/bias_gen.py

layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot.py

# ---------------------------------------------------------------- main job
# The typical-corner S-parameters and the wake-up of the whole macro. The configuration
# simulates lna_core and output_buffer extracted from build/layout/, so main draws them first.
MAIN_RUNS := build/main

main: rtl layout
	$(SIGNOFF) sim $(CONFIG) sparams wake --corner typ --samples 0 -j $(JOBS) --out $(MAIN_RUNS)

# ---------------------------------------------------------------- datasheet figures from runs
# The drawn cells' areas come from their own sign-off runs, made here on fresh layouts. The
# trim input comes from the sparams run of the last make main.
.PHONY: datasheet-area datasheet-trim

datasheet-area: layout
	for cell in $(DRAWN); do $(SIGNOFF) run signoff/$$cell.toml -j $(JOBS) || exit 1; done
	PYTHONPATH=.:benches $(PYTHON) benches/datasheet_runs.py area

datasheet-trim:
	PYTHONPATH=.:benches $(PYTHON) benches/datasheet_runs.py trim

# ---------------------------------------------------------------- tests and sign-off
check: test pending signoff

test: sequencer-test model-test
	$(PYTHON) -m pytest -q tests

signoff: rtl layout flow
	for cell in $(DRAWN); do $(SIGNOFF) run signoff/$$cell.toml -j $(JOBS) || exit 1; done
	$(SIGNOFF) run $(CONFIG) -j $(MACRO_JOBS)

pending:
	@echo "---------------- signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------- design tables
# The tables go to build/ first, so a failed run fails the target and leaves doc/oppoint.txt
# as it was; a pipe into tee would hide the exit status.
oppoint:
	mkdir -p build
	PYTHONPATH=.:benches $(PYTHON) benches/oppoint.py > build/oppoint.txt
	cp build/oppoint.txt doc/oppoint.txt
	cat doc/oppoint.txt

# The model against the transistors, and each corner's model module, from the last make signoff.
model-report:
	PYTHONPATH=.:benches $(PYTHON) benches/model_report.py

# ---------------------------------------------------------------- datasheet plots and Touchstone
# signoff sim runs the curves bench at every corner and then the wake trace at typ, so that no
# more than three ngspice runs share the machine, even under make -j. lna_core is extracted from
# build/layout/lna_core.gds, which is drawn here only when missing, because other runs may be
# reading it; run make layout first after a change to the core. make plots touchstone shares
# one curves run between the two.
PLOT_RUNS := build/plots

.PHONY: plot-curves plot-wake touchstone

build/layout/lna_core.gds:
	$(MAKE) layout

plot-curves: build/layout/lna_core.gds
	$(SIGNOFF) sim benches/plots.toml curves --samples 0 -j 3 --out $(PLOT_RUNS)/curves

plot-wake: rtl build/layout/lna_core.gds plot-curves
	$(SIGNOFF) sim benches/plots.toml wake_trace --corner typ --samples 0 -j 1 --out $(PLOT_RUNS)/wake

plots: plot-curves plot-wake
	PYTHONPATH=.:benches $(PYTHON) benches/plots.py

touchstone: plot-curves
	PYTHONPATH=.:benches $(PYTHON) benches/touchstone.py

# ---------------------------------------------------------------- runs outside CI
# Kick decay over mismatch at codes 0 and 15, the kick at two steps, and the short benches
# at the crossings of the specification's ranges. Each keeps to three processes and writes
# its result under doc/.
SAMPLES          ?= 100
CROSSINGS        ?= cross_slow_cold cross_fast_hot_low cross_slow_bcs cross_fast_wcs
CROSSING_BENCHES ?= startup pdown sparams wake

.PHONY: kick-montecarlo kick-step crossings

kick-montecarlo:
	KICK_SAMPLES=$(SAMPLES) KICK_REPORT=$(CURDIR)/doc/kick_montecarlo.txt \
	  $(SIGNOFF) sim benches/kick_montecarlo.toml kick_montecarlo --corner typ -j 1 --out build/signoff/kick_montecarlo

# The stability bench's kick at 2 ps and at its own step, codes 0 and 15, at every corner.
KICK_CORNERS ?= typ slow_cold slow_hot fast_cold fast_hot

kick-step:
	$(SIGNOFF) sim benches/kick_step.toml kick_step --corner $(shell echo $(KICK_CORNERS) | tr ' ' ',') \
	  --samples 0 -j 3 --out build/signoff/kick_step
	PYTHONPATH=.:benches $(PYTHON) benches/kick_step_report.py doc/kick_step.txt $(KICK_CORNERS)

# A missed row makes signoff sim exit non-zero, so every crossing runs before the target fails.
crossings: rtl
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  /usr/bin/time -o build/crossings/$$corner.time -f '%U %S %e' \
	    $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 3 \
	    --out build/signoff/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  echo $$? > build/crossings/$$corner.status; \
	  cat build/crossings/$$corner.log; \
	done
	$(PYTHON) benches/crossings_report.py doc/crossings.txt "$(CROSSING_BENCHES)" $(CROSSINGS)
	@for corner in $(CROSSINGS); do \
	  test "$$(cat build/crossings/$$corner.status)" = 0 || \
	    { echo "error: signoff sim at $$corner missed a row or failed to run; see doc/crossings.txt"; exit 1; }; \
	done

clean:
	rm -rf build
