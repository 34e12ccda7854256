# RASLO build, simulation and sign-off

PYTHON ?= python3
# the kit's PCells need the Python that carries the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export TMPDIR := /tmp

.PHONY: all model logic logic-bench flow layout pictures plots netlist sim test check crossings records records-model records-edges clean

all: logic layout model

# Verilog-A model of the regulator; OpenVAF builds for the host CPU unless told otherwise
model: build/model/raslo.osdi

build/model/raslo.osdi: model/raslo.va
	mkdir -p build/model
	openvaf --target_cpu generic $< -o $@

# trim decoder, from RTL to a transistor-level subcircuit of the kit's cells
logic: build/trim_decoder/trim_decoder.sp

build/trim_decoder/trim_decoder.sp: rtl/trim_decoder.sv scripts/synth_trim_decoder.ys scripts/trim_netlist.py
	mkdir -p build/trim_decoder
	ln -sf $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/trim_decoder/
	yosys -q -s scripts/synth_trim_decoder.ys -l build/trim_decoder/yosys.log
	$(PYTHON) scripts/trim_netlist.py build/trim_decoder/trim_decoder.json $@

# trim decoder testbench and reset test in Icarus, on the RTL and the netlist
logic-bench: logic
	$(PYTHON) benches/logic.py

# trim decoder through the kit's OpenROAD flow, into build/flow
flow:
	$(PYTHON) benches/flow.py

# drawn analog cells
layout: build/layout/bandgap_core.gds build/layout/ref_filter.gds build/extracted/bandgap_core_isothermal.spice

# The kit's cell library writes its preprocessed code to one fixed name in the temporary folder,
# so each drawing gets a folder of its own for make -j.
build/layout/%.gds: $(wildcard layout/*.py)
	mkdir -p $(CURDIR)/build/layout/tmp/$*
	TMPDIR=$(CURDIR)/build/layout/tmp/$* $(LAYOUT_PYTHON) layout/draw.py build/layout $*

# Magic's netlist of the core with npn self-heating off, see scripts/npn_isothermal.py
build/extracted/bandgap_core_isothermal.spice: build/layout/bandgap_core.gds ip/bandgap_core.sp scripts/npn_isothermal.py
	signoff extract -D isothermal= signoff/bandgap_core.toml bandgap_core --out build/extract/bandgap_core
	$(PYTHON) scripts/npn_isothermal.py build/extracted/bandgap_core.spice $@

# pictures of the drawn cells committed in doc/
pictures: doc/bandgap_core_layout.png doc/ref_filter_layout.png

doc/%_layout.png: build/layout/%.gds scripts/render_layout.py
	$(LAYOUT_PYTHON) scripts/render_layout.py $< $@

# datasheet curves from the typical runs of the testbenches, in both output modes
# Each bench keeps its own run folder, so a curve is drawn again without rerunning the 20 minute
# start-up bench while its inputs are unchanged.
PLOT_BENCHES = noise psrr loopgain startup loadstep model modechange trim
PLOT_RUNS = $(PLOT_BENCHES:%=build/plots/%/spec/values.csv)
PLOT_INPUTS = signoff/raslo.toml signoff/raslo.limits.toml $(wildcard ip/*.sp benches/*.sp benches/*.py raslo/*.py) \
	build/model/raslo.osdi build/layout/ref_filter.gds build/extracted/bandgap_core_isothermal.spice

plots: all pictures $(PLOT_RUNS)
	$(PYTHON) -m pip install --quiet matplotlib && PYTHONPATH=. $(PYTHON) scripts/plots.py build/plots doc

# signoff sim exits non-zero on a missed row as well as on a failed run. The curves of a missed row are
# still drawn, and scripts/plots.py stops on any curve or figure that a failed run left out.
build/plots/%/spec/values.csv: $(PLOT_INPUTS)
	signoff sim signoff/raslo.toml $* --corner tt -j $(JOBS) --out build/plots/$* || \
		echo "plots: signoff sim $* exited $$?, see above; remove build/plots/$* to run it again"

# refresh the committed copy that the testbenches simulate
netlist: logic
	cp build/trim_decoder/trim_decoder.sp ip/trim_decoder.sp

sim: all
	signoff sim signoff/raslo.toml startup --corner tt

# each block's shortest testbench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES = bgloop loopgain psrr noise regulation quiescent loadstep hold startup bgstart
CROSSING_CORNERS = ss_cold_high,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,sf_wcs_cold,sf_bcs_hot,fs_wcs_hot,fs_bcs_cold
JOBS ?= 3
# --schematic while a drawn block lags its schematic's ports
CROSSING_FLAGS ?=

crossings: all
	mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 $(CROSSING_FLAGS) -j $(JOBS) --out build/crossings/runs \
		> build/crossings/crossings.log 2>&1; status=$$?; cat build/crossings/crossings.log; exit $$status

# every record for the datasheet, outside CI
records: records-model records-edges

# the model at the 16 trim codes, and its noise and supply-rejection spectra, from -40 to 85 C, outside CI
MODEL_CORNERS = tt,ss,ff
MODEL_TEMPS = -40,-15,10,27,60,85
MODEL_RUN = signoff sim benches/records.toml model_records --corner $(MODEL_CORNERS) --at temp=$(MODEL_TEMPS) -j 3 --out build/records/model

records-model: all
	mkdir -p build/records
	$(MODEL_RUN) > build/records/model.log 2>&1; status=$$?; cat build/records/model.log; \
	PYTHONPATH=. $(PYTHON) scripts/records_model.py build/records/model --corners=$(MODEL_CORNERS) --temps=$(MODEL_TEMPS) \
		--command="$(MODEL_RUN)" --codes-csv=doc/records_trim.csv --spectra-csv=doc/records_spectra.csv || status=1; exit $$status

# load steps at edges from 1 ns to 1 us, the record behind the datasheet's load-step limits, outside CI
EDGE_CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
EDGES = 1n,10n,30n,100n,300n,1u
EDGE_RUN = signoff sim benches/records.toml loadstep_edges --corner $(EDGE_CORNERS) --at edge=$(EDGES) -j 3 --out build/records/edges

# The record is written with its failures even when a run fails, and the target still fails then.
records-edges: all
	mkdir -p build/records
	$(EDGE_RUN) > build/records/edges.log 2>&1; status=$$?; cat build/records/edges.log; \
	PYTHONPATH=. $(PYTHON) scripts/records_edges.py build/records/edges --corners=$(EDGE_CORNERS) --edges=$(EDGES) \
		--command="$(EDGE_RUN)" --csv=doc/records_edges.csv || status=1; exit $$status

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
