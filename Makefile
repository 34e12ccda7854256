# RASLO build, simulation and sign-off

PYTHON ?= python3
# the kit's PCells need the Python that carries the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export TMPDIR := /tmp

.PHONY: all logic layout pictures netlist sim test check crossings clean

all: logic layout

# trim decoder, from RTL to a transistor-level subcircuit of the kit's cells
logic: build/trim_decoder/trim_decoder.sp

build/trim_decoder/trim_decoder.sp: rtl/trim_decoder.sv scripts/synth_trim_decoder.ys scripts/trim_netlist.py
	mkdir -p build/trim_decoder
	ln -sf $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/trim_decoder/
	yosys -q -s scripts/synth_trim_decoder.ys -l build/trim_decoder/yosys.log
	$(PYTHON) scripts/trim_netlist.py build/trim_decoder/trim_decoder.json $@

# drawn analog cells
layout: build/layout/bandgap_core.gds build/layout/ref_filter.gds build/extracted/bandgap_core_isothermal.spice

build/layout/%.gds: $(wildcard layout/*.py)
	$(LAYOUT_PYTHON) layout/draw.py build/layout $*

# Magic's netlist of the core with npn self-heating off, see scripts/npn_isothermal.py
build/extracted/bandgap_core_isothermal.spice: build/layout/bandgap_core.gds ip/bandgap_core.sp scripts/npn_isothermal.py
	signoff extract -D isothermal= signoff/bandgap_core.toml bandgap_core --out build/extract/bandgap_core
	$(PYTHON) scripts/npn_isothermal.py build/extracted/bandgap_core.spice $@

# pictures of the drawn cells committed in doc/
pictures: doc/bandgap_core_layout.png doc/ref_filter_layout.png

doc/%_layout.png: build/layout/%.gds scripts/render_layout.py
	$(LAYOUT_PYTHON) scripts/render_layout.py $< $@

# refresh the committed copy that the testbenches simulate
netlist: logic
	cp build/trim_decoder/trim_decoder.sp ip/trim_decoder.sp

sim: all
	signoff sim signoff/raslo.toml startup --corner tt

# each block's shortest testbench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES = bgloop loopgain psrr noise regulation quiescent loadstep
CROSSING_CORNERS = ss_cold_high,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
JOBS ?= 4

crossings: all
	mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out build/crossings/runs \
		> build/crossings/crossings.log 2>&1; status=$$?; cat build/crossings/crossings.log; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the drawn cells first
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all test
	status=0; for config in $(filter-out signoff/raslo.toml,$(CONFIGS)) signoff/raslo.toml; do \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
