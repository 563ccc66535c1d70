IVERILOG ?= iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the flow of phase_gen runs the stock OpenROAD-flow-scripts where the machine keeps them
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

SIM_TOOLS := ngspice iverilog magic signoff python3
TEST_TOOLS := $(SIM_TOOLS) netgen klayout openroad yosys

.PHONY: all rtl logic gates logic-gates vref flow test pytest signoff datasheet-target match diodes level-shifter ripple-isolation ripple-sweep clean sim-tools test-tools

all: rtl

# each names the first missing tool, kit or variable in one line
sim-tools:
	@for tool in $(SIM_TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@[ -n "$$PDK_ROOT" ] || { echo "PDK_ROOT is not set: it must name the folder that holds the sky130A kit" >&2; exit 1; }
	@[ -f "$$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" ] || { echo "PDK_ROOT ($$PDK_ROOT) does not hold the sky130A kit" >&2; exit 1; }

test-tools: sim-tools
	@for tool in $(TEST_TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "FLOW_HOME ($(FLOW_HOME)) does not hold OpenROAD-flow-scripts" >&2; exit 1; }

rtl: build/rtl/phase_gen.vvp

build/rtl/phase_gen.vvp: rtl/phase_gen.sv | sim-tools
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s phase_gen -o $@ $<

# phase_gen's testbench and reset test, on the RTL or on a gate-level NETLIST
logic:
	python3 benches/logic.py $(if $(NETLIST),--netlist $(NETLIST))

# a plain yosys netlist of phase_gen in sky130_fd_sc_hd cells, to run the same benches on gates
gates: build/gates/phase_gen.v

build/gates/phase_gen.v: rtl/phase_gen.sv rtl/gates.tcl
	yosys -q -c rtl/gates.tcl

logic-gates: gates
	python3 benches/logic.py --netlist build/gates/phase_gen.v

# the reference at the typical corner, mid code
vref: rtl layout
	signoff sim signoff/scbandgap.toml vref --corner tt

test: test-tools layout pytest signoff

# phase_gen through the stock ORFS flow into build/flow, with its slack at the slow and fast corners
flow: test-tools
	python3 flow/flow.py

# python packages, pinned, in the project's own environment
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each report printed whole once it ends
signoff: rtl layout $(VENV)/installed
	$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%: rtl layout $(VENV)/installed
	signoff run signoff/$*.toml

# rewrites trim/datasheet.toml from the typical design
datasheet-target: rtl layout
	signoff sim design/design.toml target --corner tt

# vb1 to vb2 current ratio over 20 fixed-seed mismatch samples
match: layout
	signoff sim design/design.toml match --corner tt --samples 20

# diode pair over temperature and the level shifter's edges, at the typical corner
diodes: layout
	signoff sim design/design.toml diodes --corner tt

level-shifter: layout
	signoff sim design/design.toml level_shifter --corner tt

# supply ripple at the typical corner: blocks on a clean supply in turn, and 20 phases against the grid
ripple-isolation: rtl layout
	signoff sim design/design.toml ripple_isolation --corner tt

ripple-sweep: rtl layout
	signoff sim design/design.toml ripple_sweep --corner tt

# each block's shortest bench at the crossings of the specification's ranges, outside CI, and the
# ripple bench where the capacitors part from the devices
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high
CROSSING_BENCHES := bias loop ota_gain level_shifter switch rails
RIPPLE_CROSSINGS := ss_rc_low,ff_rc_high

.PHONY: crossings spread first-sample wake-bias cycling
crossings: rtl layout
	signoff sim design/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 3
	signoff sim design/crossings.toml ripple --corner $(RIPPLE_CROSSINGS) -j 1

# the first phi2 samples after reset against the settled output, at the drift temperatures of each corner
first-sample: rtl layout
	signoff sim design/design.toml first_sample --corner tt,ss_cold,ff_hot --at temp=-40,1.25,42.5,83.75,125 -j 4

# the bias, diode nodes and vcm after a wake, with park released two frames after pd and held throughout
wake-bias: layout
	signoff sim design/design.toml wake_bias --corner tt,ss_cold,ff_hot -j 3
	signoff sim design/design.toml wake_bias --corner tt,ss_cold,ff_hot --at park_delay=100u -j 3

# ten power-down and wake cycles in one co-simulation at tt, off times 2 to 200 us, about an hour of CPU
cycling: rtl layout
	signoff sim design/design.toml cycling --corner tt

# untrimmed output at mid code over 30 fixed-seed mismatch samples at tt, and the codes it implies
spread: rtl layout
	signoff sim design/design.toml spread --corner tt --samples 30 -j 3
	python3 design/spread.py build/signoff/design.sim.spread/spec/values.csv --samples 30

# sc_core drawn by the kit's generators in Magic, and its plot for the documentation
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot
layout: build/layout/sc_core.gds

build/layout/sc_core.gds: layout/sc_core.tcl | sim-tools
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sc_core.tcl > magic.log 2>&1
	grep -q "sc_core drawn" build/layout/magic.log

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/sc_core.gds doc/sc_core_layout.png 700

# trim yield and drift of 10,000 model samples at each corner, outside CI. The model's block runs
# come first, without mismatch and then over fixed-seed mismatch samples, and the noise bench
# gives the reading noise, each kept in build/yield. Two ngspice runs at a time.
YIELD_CORNERS := tt,ss_cold,ff_hot
YIELD_SAMPLES := 20

.PHONY: yield yield-blocks
yield-blocks: rtl $(VENV)/installed layout
	rm -rf build/yield && mkdir -p build/yield/nominal build/yield/samples
	signoff sim design/design.toml model_blocks --corner $(YIELD_CORNERS) -j 2
	cp -r build/signoff/design.sim.model_blocks/spec/model_blocks/. build/yield/nominal/
	signoff sim design/design.toml model_blocks --corner $(YIELD_CORNERS) --samples $(YIELD_SAMPLES) -j 2
	cp -r build/signoff/design.sim.model_blocks/spec/model_blocks/. build/yield/samples/
	signoff sim signoff/scbandgap.toml noise --corner $(YIELD_CORNERS) -j 2
	cp build/signoff/scbandgap.sim.noise/spec/values.csv build/yield/noise.csv

yield: yield-blocks
	$(PYTHON) model/trim_yield.py build/yield --plot doc/yield_drift.png

# The plot benches run one after another, each with two decks at a time. doc/plots.py then generates
# doc/vref_temperature.png, doc/trim_transfer.png, doc/startup.png and doc/settling.png from their runs,
# naming the revision, so commit the PNGs from a clean tree.
PLOT_BENCHES := plot_temperature plot_trim plot_startup plot_settling

.PHONY: plots
plots: rtl layout $(VENV)/installed
	for bench in $(PLOT_BENCHES); do \
	    /usr/bin/time -f "$$bench: %U s user, %e s wall" signoff sim design/design.toml $$bench --corner tt -j 1 || exit 1; \
	done
	$(PYTHON) doc/plots.py --runs build/signoff --corner tt --revision $$(git rev-parse --short HEAD) --out doc

clean:
	rm -rf build/rtl build/signoff build/layout build/logic build/gates build/flow build/yield
