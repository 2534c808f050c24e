# maycalref build and checks

SIGNOFF ?= signoff
CONFIG := signoff/maycalref.toml
SEQ := build/cal_seq/cal_seq.spice
SEQ_DIGITAL := build/cal_seq/cal_seq_digital.spice
UNBALANCED := build/unbalanced/maycalref_offset_inp.spice build/unbalanced/maycalref_offset_inn.spice build/unbalanced/maycalref_offset_set.spice
POWERUP_TRANSISTOR_RUN ?= build/powerup_transistor/run
GENERATED := cells/cal_dac.spice cells/core_res.spice benches/clock_pwl.inc benches/unbalanced_nodeset.inc benches/drift_nodeset.inc benches/kit_cells.toml
BENCHES := powerup powerup_ramp powerup_low cal cal_offsets cal_offsets_ramp drift unbalanced noise psrr loop startup amp dac comp xhigh_unit seq_bench
CORNER ?= tt
CROSSINGS := benches/crossings.toml
CROSSINGS_CORES ?= 2
LEAVES := core_pnp core_res amp_pair
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build check tests generated check-generated rtl-lint powerup-transistor cal-rails summary crossings layout extracted layout-pictures clean $(BENCHES)

# Power up at typical from EN and from a supply ramp, and print each verdict
all: powerup powerup_ramp

# Run one testbench at one corner, for example make drift CORNER=slow_cold
# Every bench depends on the drawn leaves and the core resistors' extraction, which the configuration simulates.
# The recipe goes on after a missed row, so that the measurement's reasons are printed, and then fails.
$(BENCHES): build layout extracted
	@echo "== $@ at $(CORNER), run folder build/sim/$@_$(CORNER)"
	@$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/sim/$@_$(CORNER); status=$$?; \
	tclsh scripts/show_run.tcl build/sim/$@_$(CORNER) $@; exit $$status

# Calibrate at typical from each end of the DAC range, with bench copies of the pair about 11 mV off
# Both sides run even when the first fails, and the target then fails.
cal-rails: build
	@failed=""; \
	for side in inp inn; do \
	    echo "== cal with the $$side halves widened, run folder build/sim/cal_rail_$$side"; \
	    status=0; \
	    $(SIGNOFF) sim $(CONFIG) cal --corner tt --samples 0 --schematic -D pair=tests/cases/amp_pair_wide_$$side.spice --out build/sim/cal_rail_$$side || status=1; \
	    tclsh scripts/show_run.tcl build/sim/cal_rail_$$side cal || status=1; \
	    [ $$status -eq 0 ] || failed="$$failed $$side"; \
	done; \
	if [ -n "$$failed" ]; then echo "== cal-rails failed:$$failed"; exit 1; fi

# Write the README's results and leaf tables and the review's margins from the last sign-off runs
summary:
	tclsh scripts/summary.tcl

# Synthesise cal_seq and write its transistor and digital views, and the unbalanced levels
build: $(SEQ) $(SEQ_DIGITAL) $(UNBALANCED)

$(SEQ): rtl/cal_seq.sv scripts/synth_cal_seq.tcl
	tclsh scripts/synth_cal_seq.tcl

$(SEQ_DIGITAL): $(SEQ) scripts/cosim_cal_seq.tcl
	tclsh scripts/cosim_cal_seq.tcl

build/unbalanced/maycalref_offset_%.spice: tests/cases/amp_pair_offset_%.spice cells/amp.spice cells/maycalref_analog.spice cells/maycalref.spice scripts/gen_unbalanced.tcl
	tclsh scripts/gen_unbalanced.tcl $* $@

# Draw the three matched leaves with Magic, each into build/layout as GDS, LEF and a flat .mag
layout: $(LEAVES:%=build/layout/%.gds)

# Magic writes into its working folder, so each script runs in build/layout.
build/layout/%.gds: layout/%.tcl layout/common.tcl cells/%.spice
	@mkdir -p build/layout
	@rm -f $@
	@echo "== drawing $* with Magic"
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/$*.tcl > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@; see build/layout/$*.log"; exit 1; }

# Extract the core resistors and write their lengths in body_scale, which the drift testbench steps
extracted: build/extracted/core_res_scaled.spice

build/extracted/core_res_scaled.spice: build/layout/core_res.gds signoff/core_res.toml scripts/extracted_core_res.tcl
	$(SIGNOFF) extract signoff/core_res.toml core_res --to build/extracted/magic
	tclsh scripts/extracted_core_res.tcl build/extracted/magic/core_res.spice $@

# Redraw the committed layout pictures in doc/ from the flat views (not run by CI)
layout-pictures: layout
	for leaf in $(LEAVES); do tclsh scripts/layout_png.tcl build/layout/$${leaf}_flat.mag doc/$${leaf}.png || exit 1; done

# Retype the regular arrays into cells/, and list the kit cells that the sign-off extracts
generated: build
	tclsh scripts/gen_cal_dac.tcl cells/cal_dac.spice
	tclsh scripts/gen_core_res.tcl cells/core_res.spice
	tclsh scripts/gen_clock.tcl benches/clock_pwl.inc
	tclsh scripts/gen_core_nodeset.tcl benches/unbalanced_nodeset.inc x2inp x2inn
	tclsh scripts/gen_core_nodeset.tcl benches/drift_nodeset.inc x2
	tclsh scripts/gen_kit_cells.tcl benches/kit_cells.toml

# Build, test the measurement procedures, compare generated cells and lint the RTL
check:
	@tclsh scripts/check.tcl

tests:
	tclsh tests/all.tcl

# Fail when a committed generated cell differs from its script's output
check-generated: build
	mkdir -p build/generated
	tclsh scripts/gen_cal_dac.tcl build/generated/cal_dac.spice
	tclsh scripts/gen_core_res.tcl build/generated/core_res.spice
	tclsh scripts/gen_clock.tcl build/generated/clock_pwl.inc
	tclsh scripts/gen_core_nodeset.tcl build/generated/unbalanced_nodeset.inc x2inp x2inn
	tclsh scripts/gen_core_nodeset.tcl build/generated/drift_nodeset.inc x2
	tclsh scripts/gen_kit_cells.tcl build/generated/kit_cells.toml
	for cell in $(GENERATED); do cmp $$cell build/generated/$$(basename $$cell) || exit 1; done
	@echo "generated cells match their scripts"

rtl-lint:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/cal_seq.vvp rtl/cal_seq.sv

# Power up at typical with cal_seq as transistors, logged at every clock edge (not run by CI)
powerup-transistor: $(SEQ)
	mkdir -p build/powerup_transistor
	tclsh scripts/gen_clock.tcl build/powerup_transistor/clock_pwl.inc 170
	$(SIGNOFF) sim benches/powerup_transistor.toml powerup_transistor --corner tt --out $(POWERUP_TRANSISTOR_RUN)

# Sign off the crossing configuration and tabulate the three crossings in the design notes (not run by CI)
# The table is written after a failed run too, as long as the run left every figure that it needs, and the target then fails.
crossings: build layout extracted
	@test -s build/signoff/maycalref/spec/values.csv || { echo "crossings: no sign-off run of maycalref in build/signoff/maycalref; run $(SIGNOFF) run $(CONFIG) first"; exit 1; }
	@echo "== $(SIGNOFF) run $(CROSSINGS) -j $(CROSSINGS_CORES), report in build/signoff/crossings"
	@$(SIGNOFF) run $(CROSSINGS) -j $(CROSSINGS_CORES); status=$$?; \
	tclsh scripts/crossings.tcl || exit 1; exit $$status

clean:
	rm -rf build
