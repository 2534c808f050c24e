# maycalref build and checks

SIGNOFF ?= signoff
CONFIG := signoff/maycalref.toml
SEQ := build/cal_seq/cal_seq.spice
GENERATED := cells/cal_dac.spice cells/core_res.spice benches/clock.inc

.PHONY: all build check tests generated check-generated rtl-lint clean

# Power up at typical and print VREF, the code and the time to RDY
all: build
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt

build: $(SEQ)

$(SEQ): rtl/cal_seq.sv scripts/synth_cal_seq.tcl
	tclsh scripts/synth_cal_seq.tcl

# Retype the regular arrays into cells/
generated:
	tclsh scripts/gen_cal_dac.tcl cells/cal_dac.spice
	tclsh scripts/gen_core_res.tcl cells/core_res.spice
	tclsh scripts/gen_clock.tcl benches/clock.inc

check: build tests check-generated rtl-lint

tests:
	tclsh tests/all.tcl

# Fail when a committed generated cell differs from its script's output
check-generated:
	mkdir -p build/generated
	tclsh scripts/gen_cal_dac.tcl build/generated/cal_dac.spice
	tclsh scripts/gen_core_res.tcl build/generated/core_res.spice
	tclsh scripts/gen_clock.tcl build/generated/clock.inc
	for cell in $(GENERATED); do cmp $$cell build/generated/$$(basename $$cell) || exit 1; done
	@echo "generated cells match their scripts"

rtl-lint:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/cal_seq.vvp rtl/cal_seq.sv

clean:
	rm -rf build
