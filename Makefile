# ----------------------------------------------------------------------------
# Makefile  build, tests and benches of ridtdc
# ----------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/ridtdc.toml
CORNER         ?= typical
JOBS           ?= 8
PYTHON         ?= python3

RTL      := rtl/tdc_cosim.sv rtl/tdc_logic.sv
COSIM    := build/cosim/tdc_cosim.so

.PHONY: all setup cosim test tdc counter counter-corners ccro signoff clean

all: cosim

# ---------------------------------------------------------------- set-up
setup:
	@$(PYTHON) -c 'import numpy' 2> /dev/null || $(PYTHON) -m pip install --quiet numpy
	@for tool in ngspice verilator signoff; do \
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

# ---------------------------------------------------------------- tests
test: setup cosim
	$(PYTHON) -m unittest discover -s tests -t . -v

# ---------------------------------------------------------------- benches
tdc: setup cosim
	signoff sim $(SIGNOFF_CONFIG) tdc --corner $(CORNER) -j $(JOBS)

ccro: setup
	signoff sim $(SIGNOFF_CONFIG) ccro --corner $(CORNER) --samples 0 -j $(JOBS)

counter: setup
	signoff sim $(SIGNOFF_CONFIG) counter --corner $(CORNER) --at trim_code=0,1,2,3,4,5,6,7 -j $(JOBS)

counter-corners: setup
	for corner in typical slow_hot slow_cold fast_cold; do \
	  $(MAKE) --no-print-directory counter CORNER=$$corner || exit 1; \
	done

signoff: setup cosim
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
