# ----------------------------------------------------------------------------
# Makefile  build, tests and benches of ridtdc
# ----------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/ridtdc.toml
CORNER         ?= typical
JOBS           ?= 8
PYTHON         ?= python3
PYTHON_EXE     ?= python3
PDK_ROOT       ?= /opt/pdk
export PDK_ROOT

RTL      := rtl/tdc_cosim.sv rtl/tdc_logic.sv
COSIM    := build/cosim/tdc_cosim.so

LAYOUT   := build/layout/ccro.gds

.PHONY: all setup cosim layout layout-png plots test tdc counter counter-corners ccro sampler logic flow trim noise ccro-mismatch tdc-mismatch crossings signoff clean

all: cosim

# ---------------------------------------------------------------- set-up
setup:
	@$(PYTHON) -c 'import numpy' 2> /dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON_EXE) -c 'import klayout.db' 2> /dev/null || $(PYTHON_EXE) -m pip install --quiet klayout
	@$(PYTHON) -c 'import yaml' 2> /dev/null || $(PYTHON) -m pip install --quiet pyyaml
	@for tool in ngspice verilator iverilog yosys openroad signoff; do \
	  command -v $$tool > /dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done

# ---------------------------------------------------------------- logic for d_cosim
# vlnggen names its library after the first .v file and finds none among
# SystemVerilog sources, so the library is renamed after the build. The
# deck's node order relies on the input vectors' order, which is checked.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module tdc_cosim -Wall $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),\([0-9]*\),0)$$/\1[\2:0]/p' build/cosim/_obj_dir/inputs.h | xargs)" \
	  = "start_inputs[29:0] stop_inputs[24:0]" \
	  || { echo "d_cosim inputs are not start_inputs[29:0] then stop_inputs[24:0]"; exit 1; }
	mv build/cosim/.so $@

# ---------------------------------------------------------------- layout
# The kit's PCells compile Python at load time, so their caches go to build/.
layout: setup $(LAYOUT)

$(LAYOUT): layout/ccro.py circuits/ccro.spice
	mkdir -p build/layout
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/ccro.py $@

# The committed picture of the core; KLayout runs headless.
layout-png: $(LAYOUT)
	QT_QPA_PLATFORM=offscreen klayout -zz -rd gds=$(LAYOUT) -rd png=doc/ccro_layout.png -r layout/png.py

# The datasheet's plots, from one model bench run at typical with nominal
# devices.
PLOTS_RUN := build/plots

plots: setup layout
	@$(PYTHON) -c 'import matplotlib' 2> /dev/null || $(PYTHON) -m pip install --quiet matplotlib
	signoff sim $(SIGNOFF_CONFIG) model --corner typical --samples 0 -j 1 --out $(PLOTS_RUN)
	$(PYTHON) doc/plots.py $(PLOTS_RUN)/spec/model/typical doc

# ---------------------------------------------------------------- tests
test: setup cosim
	$(PYTHON) -m unittest discover -s tests -t . -v

# ---------------------------------------------------------------- benches
tdc: setup cosim layout
	signoff sim $(SIGNOFF_CONFIG) tdc --corner $(CORNER) -j $(JOBS)

ccro: setup layout
	signoff sim $(SIGNOFF_CONFIG) ccro --corner $(CORNER) --samples 0 -j $(JOBS)

counter: setup layout
	signoff sim $(SIGNOFF_CONFIG) counter --corner $(CORNER) --at trim_code=0,1,2,3,4,5,6,7 -j $(JOBS)

sampler: setup layout
	signoff sim $(SIGNOFF_CONFIG) sampler --corner $(CORNER) -j $(JOBS)

# The logic's bench and reset test run in Icarus, and no corner bears on them.
logic: setup
	signoff sim $(SIGNOFF_CONFIG) logic --corner typical

# ---------------------------------------------------------------- logic flow
# The stock OpenROAD flow on two cores, then each corner timed alone.
flow: setup
	$(PYTHON) flow/run.py

# The trim bench at typical, then its printed best_code into the committed
# file. signoff sim fails whenever the committed code differs, which is the
# case this target mends, so its status is left to the log: a run that
# printed no best_code stops here.
TRIM_FILE := trim/typical.txt
TRIM_RUN  := build/trim

trim: setup layout
	signoff sim $(SIGNOFF_CONFIG) trim --corner typical -j 1 --out $(TRIM_RUN) || true
	$(PYTHON) -m trim.search $(TRIM_RUN)/spec/trim/typical/command.log --output $(TRIM_FILE)

counter-corners: setup
	for corner in typical slow_hot slow_cold fast_cold; do \
	  $(MAKE) --no-print-directory counter CORNER=$$corner || exit 1; \
	done

signoff: setup cosim layout
	signoff run $(SIGNOFF_CONFIG)
	signoff run signoff/ccro.toml

# Timing-noise estimate of a CCRO stage at every corner
noise: setup layout
	signoff sim $(SIGNOFF_CONFIG) noise --corner typical,slow_hot,slow_cold,fast_cold -j $(JOBS)

# ---------------------------------------------------------------- outside CI
# 32 mismatch samples of the CCRO at typical, too long for CI
ccro-mismatch: setup layout
	signoff sim $(SIGNOFF_CONFIG) ccro --corner typical --samples 32 -j $(JOBS)

# The whole converter at slow_cold over four fixed-seed mismatch samples,
# with its nominal run, about an hour of CPU
MISMATCH := benches/mismatch.toml

tdc-mismatch: setup cosim layout
	signoff sim $(MISMATCH) tdc --corner slow_cold --samples 4 -j $(JOBS) --out build/mismatch

# Each block's shortest bench where the specification's ranges cross: fast
# devices at 1.08 V and 125 C, and the drawn core at the opposite parasitic
# corner of its devices. pulse_gen and tau_delay are read from the tdc bench.
CROSSINGS := benches/crossings.toml

crossings: setup cosim layout
	signoff sim $(CROSSINGS) ccro sampler counter tdc --corner fast_hot_low -j $(JOBS) --out build/crossings/fast_hot_low
	signoff sim $(CROSSINGS) ccro --corner slow_hot_bcs,fast_cold_wcs -j $(JOBS) --out build/crossings/parasitic

clean:
	rm -rf build
