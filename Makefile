IVERILOG ?= iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl vref test pytest signoff datasheet-target match diodes level-shifter clean

all: rtl

rtl: build/rtl/phase_gen.vvp

build/rtl/phase_gen.vvp: rtl/phase_gen.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s phase_gen -o $@ $<

# the reference at the typical corner, mid code
vref: rtl
	signoff sim signoff/scbandgap.toml vref --corner tt

test: pytest signoff

# python packages, pinned, in the project's own environment
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# rewrites trim/datasheet.toml from the typical design
datasheet-target: rtl
	signoff sim design/design.toml target --corner tt

# vb1 to vb2 current ratio over 20 fixed-seed mismatch samples
match:
	signoff sim design/design.toml match --corner tt --samples 20

# diode pair over temperature and the level shifter's edges, at the typical corner
diodes:
	signoff sim design/design.toml diodes --corner tt

level-shifter:
	signoff sim design/design.toml level_shifter --corner tt

clean:
	rm -rf build/rtl build/signoff
