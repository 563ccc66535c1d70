IVERILOG ?= iverilog
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl vref test pytest signoff datasheet-target match clean

all: rtl

rtl: build/rtl/phase_gen.vvp

build/rtl/phase_gen.vvp: rtl/phase_gen.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s phase_gen -o $@ $<

# the reference at the typical corner, mid code
vref: rtl
	signoff sim signoff/scbandgap.toml vref --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# rewrites trim/datasheet.toml from the typical design
datasheet-target: rtl
	signoff sim design/design.toml target --corner tt

# vb1 to vb2 current ratio over 20 fixed-seed mismatch samples
match:
	signoff sim design/design.toml match --corner tt --samples 20

clean:
	rm -rf build/rtl build/signoff
