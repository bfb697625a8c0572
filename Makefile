# frovec build, benches and sign-off

PYTHON ?= python3
SEED ?= 7
DECODER := build/decoder
CTRL_REGS := build/ctrl_regs
KIT_CELLS := build/kit_cells
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNERS := tt,ss_cold,ss_hot,ff_hot
CORNER_SEED ?= 23
CORNER_SAMPLES ?= 50
CROSSED := ss_cold_rclow,ss_hot_rclow,ff_hot_1v71,ff_cold,ff_hot_rchigh,ff_hot_1v71_rchigh,sf_cold,sf_hot,fs_cold,fs_hot
JOBS ?= $(shell nproc)
MODEL_SAMPLES ?= 20
MODEL_SEED ?= 31
MODEL_DRAWS ?= 1000
MODEL_DRAW_SEED ?= 11

.PHONY: all decoder typ trim test pytest signoff corners crossed model flow datasheet datasheet-plots clean

# Python packages the measurement code imports
build/.requirements: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

all: decoder

# decoder views: kit cells for AC and operating point, RTL in d_cosim for transients,
# and the control register as kit cells; both again on the kit cells' extracted layouts
decoder: $(DECODER)/phase_decoder_cells.spice $(DECODER)/phase_decoder_cosim.spice $(CTRL_REGS)/ctrl_regs_cells.spice \
	$(KIT_CELLS)/kit_cells_pex.spice $(KIT_CELLS)/phase_decoder_pex.spice $(KIT_CELLS)/ctrl_regs_pex.spice

$(DECODER)/phase_decoder_synth.json: rtl/phase_decoder.sv tools/decoder/synth.tcl
	mkdir -p $(DECODER)
	A_SPLIT="$(A_SPLIT)" yosys -q -c tools/decoder/synth.tcl > $(DECODER)/synth.log

$(DECODER)/phase_decoder_cells.spice: $(DECODER)/phase_decoder_synth.json tools/decoder/cells_spice.py
	$(PYTHON) tools/decoder/cells_spice.py $< $@

$(CTRL_REGS)/ctrl_regs_synth.json: rtl/ctrl_regs.sv tools/decoder/synth.tcl
	mkdir -p $(CTRL_REGS)
	TOP=ctrl_regs SYNTH_BUILD=$(CTRL_REGS) yosys -q -c tools/decoder/synth.tcl > $(CTRL_REGS)/synth.log

$(CTRL_REGS)/ctrl_regs_cells.spice: $(CTRL_REGS)/ctrl_regs_synth.json tools/decoder/cells_spice.py
	$(PYTHON) tools/decoder/cells_spice.py $< $@ --top ctrl_regs

# the power-down bench runs the logic on these, with junction areas and layout capacitance
$(KIT_CELLS)/kit_cells_pex.spice: $(DECODER)/phase_decoder_cells.spice $(CTRL_REGS)/ctrl_regs_cells.spice layout/kit_cells_pex.tcl
	@test -d "$(PDK_ROOT)/sky130A" || { echo "the sky130A kit is not under PDK_ROOT"; exit 1; }
	mkdir -p $(KIT_CELLS)
	KIT_CELLS="$$(grep -ho 'sky130_fd_sc_hd__[a-z0-9_]*$$' $(DECODER)/phase_decoder_cells.spice $(CTRL_REGS)/ctrl_regs_cells.spice | sort -u)"; \
	export KIT_CELLS; $(call magic_script,layout/kit_cells_pex.tcl,$(KIT_CELLS)/pex.log)

$(KIT_CELLS)/phase_decoder_pex.spice: $(DECODER)/phase_decoder_synth.json tools/decoder/cells_spice.py
	mkdir -p $(KIT_CELLS)
	$(PYTHON) tools/decoder/cells_spice.py $< $@ --cell-prefix pex_

$(KIT_CELLS)/ctrl_regs_pex.spice: $(CTRL_REGS)/ctrl_regs_synth.json tools/decoder/cells_spice.py
	mkdir -p $(KIT_CELLS)
	$(PYTHON) tools/decoder/cells_spice.py $< $@ --top ctrl_regs --cell-prefix pex_

$(DECODER)/phase_decoder.vvp: rtl/phase_decoder.sv
	mkdir -p $(DECODER)
	iverilog -g2012 $(if $(A_SPLIT),-P phase_decoder.A_SPLIT=$(A_SPLIT)) -o $@ $<

$(DECODER)/phase_decoder_cosim.spice: $(DECODER)/phase_decoder.vvp tools/decoder/cosim_spice.py
	$(PYTHON) tools/decoder/cosim_spice.py $@ --vvp $<

# whole macro at typical, 16 states over the band
typ: decoder build/.requirements
	$(PYTHON) -m frovec typ

# production trim on one mismatch sample
trim: decoder build/.requirements
	$(PYTHON) -m frovec trim --seed $(SEED)

# corner record: trim over mismatch, function and wake-up at every corner, and the AC response
# of the wake-up states to hold its settled reference against (not in CI)
# signoff sim exits 1 when a row is missed; the record lists every miss, so make goes on.
CORNERS_TRIM = signoff sim signoff/frovec.toml trim --corner $(CORNERS) --samples $(CORNER_SAMPLES) --seed $(CORNER_SEED)
CORNERS_TRANSIENT = signoff sim benches/checks.toml function wakeup settled --corner $(CORNERS)
corners: decoder layout pex build/.requirements
	rm -rf build/corners
	-$(CORNERS_TRIM) -j $(JOBS) --out build/corners/trim > build/corners-trim.log
	-$(CORNERS_TRANSIENT) -j $(JOBS) --out build/corners/transient > build/corners-transient.log
	$(PYTHON) -m frovec.corner_record build/corners/trim build/corners/transient \
		--config signoff/frovec.limits.toml --config signoff/frovec.toml \
		--command "$(CORNERS_TRIM)" --command "$(CORNERS_TRANSIENT)" \
		--output doc/corner_record.rst --plot doc/plots/phase_error_histogram.png

# block benches and the trim bench at the crossed corners of benches/crossed_corners.toml (not in CI)
CROSSED_RUN = signoff sim benches/crossed_corners.toml qaf_qtrim balun_qaf gilbert_phase out_buffer ports headroom trim \
	--corner $(CROSSED) --samples 0
crossed: decoder layout pex
	rm -rf build/crossed
	-$(CROSSED_RUN) -j $(JOBS) --out build/crossed > build/crossed.log
	$(PYTHON) -m frovec.corner_record build/crossed --config signoff/frovec.limits.toml --config signoff/frovec.toml \
		--config benches/crossed_corners.toml --command "$(CROSSED_RUN)" \
		--title "Crossed corners" --target "make crossed" --output doc/crossed_record.rst

# model record: the model bench at every corner with mismatch samples, the transistor two-tone
# bench at tt, then the production trim on 1000 drawn parts a corner and two tones on the model
# (not in CI). signoff sim exits 1 when a row is missed; the record lists every miss.
MODEL_BENCH = signoff sim signoff/frovec.toml model --corner $(CORNERS) --samples $(MODEL_SAMPLES) --seed $(MODEL_SEED)
MODEL_IIP3 = signoff sim signoff/frovec.toml iip3 --corner tt
MODEL_RECORD = python3 -m frovec.model_record build/model/bench --iip3 build/model/iip3 --draws $(MODEL_DRAWS) \
	--seed $(MODEL_DRAW_SEED)
model: decoder layout pex build/.requirements build/model/frovec.osdi
	rm -rf build/model/bench build/model/iip3 build/model/record
	-$(MODEL_BENCH) -j $(JOBS) --out build/model/bench > build/model/bench.log
	-$(MODEL_IIP3) --out build/model/iip3 > build/model/iip3.log
	$(MODEL_RECORD) --osdi build/model/frovec.osdi --jobs $(JOBS) --work build/model/record \
		--output doc/model_record.rst --plot doc/plots/model_phase_error_histogram.png \
		--command "$(MODEL_BENCH)" --command "$(MODEL_IIP3)" --command "$(MODEL_RECORD)"

# models/frovec.va for make model; the sign-off bench compiles its own copy into its run folder
build/model/frovec.osdi: models/frovec.va
	mkdir -p build/model
	openvaf models/frovec.va -o $@ > build/model/openvaf.log

# the logic through the stock OpenROAD flow, routed and timed at the slow and fast corners (about 2 minutes)
flow:
	$(PYTHON) tools/flow/run_flow.py

# doc/datasheet.md from the last full sign-off run (make test) and the records of make corners and make model
SIGNOFF_RUN ?= build/signoff
datasheet: build/.requirements
	$(PYTHON) tools/datasheet.py --frovec-report $(SIGNOFF_RUN)/frovec/report.json \
		--core-report $(SIGNOFF_RUN)/gilbert_core/report.json

# the datasheet's plots of the RMS phase error over the band and of the wake-up, from the runs of make corners
datasheet-plots: decoder build/.requirements
	$(PYTHON) tools/plot_trim_band.py $(addprefix build/corners/trim/spec/trim/,tt ss_cold ss_hot ff_hot) --jobs 2
	$(PYTHON) tools/plot_wakeup.py $(addprefix build/corners/transient/spec/wakeup/,tt ss_cold ss_hot ff_hot)

pytest: build/.requirements
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: decoder layout pex
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/"; exit 1; }
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: decoder layout pex pytest signoff

clean:
	rm -rf build

# drawn core: Magic from the kit's device generators into build/layout
LAYOUT := build/layout
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Magic stays at its prompt after a script error, so each script is sourced under catch
magic_script = echo 'if {[catch {source $(1)} problem]} { puts stderr "$(1): $$problem"; exit 1 }; quit -noprompt' \
	| $(MAGIC) > $(2) 2>&1 || { tail -n 5 $(2); exit 1; }

.PHONY: layout pex layout-png

layout: $(LAYOUT)/gilbert_core.gds

$(LAYOUT)/gilbert_core.gds: layout/gilbert_core.tcl cells/gilbert_core.spice
	@test -d "$(PDK_ROOT)/sky130A" || { echo "the sky130A kit is not under PDK_ROOT"; exit 1; }
	mkdir -p $(LAYOUT)
	$(call magic_script,layout/gilbert_core.tcl,$(LAYOUT)/layout.log)

# capacitance only, parallel fingers merged; the macro's benches simulate this netlist
pex: $(LAYOUT)/gilbert_core_pex.spice

$(LAYOUT)/gilbert_core_pex.spice: $(LAYOUT)/gilbert_core.gds layout/gilbert_core_pex.tcl
	$(call magic_script,layout/gilbert_core_pex.tcl,$(LAYOUT)/pex.log)

# doc/plots/gilbert_core_layout.png is committed with this target as its generator
layout-png: $(LAYOUT)/gilbert_core.gds
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT)/gilbert_core.gds doc/plots/gilbert_core_layout.png
