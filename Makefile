# frovec build, benches and sign-off

PYTHON ?= python3
SEED ?= 7
DECODER := build/decoder
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNERS := tt,ss_cold,ss_hot,ff_hot
CORNER_SEED ?= 23
CORNER_SAMPLES ?= 50
CROSSED := ss_cold_rclow,ss_hot_rclow,ff_hot_1v71,ff_cold,ff_hot_rchigh,ff_hot_1v71_rchigh,sf_cold,sf_hot,fs_cold,fs_hot
JOBS ?= $(shell nproc)

.PHONY: all decoder typ trim test pytest signoff corners crossed clean

# Python packages the measurement code imports
build/.requirements: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

all: decoder

# decoder views: kit cells for AC and operating point, RTL in d_cosim for transients
decoder: $(DECODER)/phase_decoder_cells.spice $(DECODER)/phase_decoder_cosim.spice

$(DECODER)/phase_decoder_synth.json: rtl/phase_decoder.sv tools/decoder/synth.tcl
	mkdir -p $(DECODER)
	A_SPLIT="$(A_SPLIT)" yosys -q -c tools/decoder/synth.tcl > $(DECODER)/synth.log

$(DECODER)/phase_decoder_cells.spice: $(DECODER)/phase_decoder_synth.json tools/decoder/cells_spice.py
	$(PYTHON) tools/decoder/cells_spice.py $< $@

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
corners: decoder layout pex build/.requirements
	rm -rf build/corners
	-signoff sim signoff/frovec.toml trim --corner $(CORNERS) --samples $(CORNER_SAMPLES) --seed $(CORNER_SEED) \
		-j $(JOBS) --out build/corners/trim > build/corners-trim.log
	-signoff sim benches/checks.toml function wakeup settled --corner $(CORNERS) -j $(JOBS) \
		--out build/corners/transient > build/corners-transient.log
	$(PYTHON) -m frovec.corner_record build/corners/trim build/corners/transient \
		--config signoff/frovec.limits.toml --config signoff/frovec.toml \
		--command "signoff sim signoff/frovec.toml trim --corner $(CORNERS) --samples $(CORNER_SAMPLES) --seed $(CORNER_SEED)" \
		--command "signoff sim benches/checks.toml function wakeup settled --corner $(CORNERS)" \
		--output doc/corner_record.rst --plot doc/plots/phase_error_histogram.png

# block benches and the trim bench at the crossed corners of benches/crossed_corners.toml (not in CI)
crossed: decoder layout pex
	rm -rf build/crossed
	-signoff sim benches/crossed_corners.toml qaf_qtrim balun_qaf gilbert_phase out_buffer ports headroom trim \
		--corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed > build/crossed.log
	$(PYTHON) -m frovec.corner_record build/crossed --config signoff/frovec.limits.toml --config signoff/frovec.toml --config benches/crossed_corners.toml \
		--command "signoff sim benches/crossed_corners.toml qaf_qtrim balun_qaf gilbert_phase out_buffer ports headroom trim --corner $(CROSSED) --samples 0" \
		--title "Crossed corners" --target "make crossed" --output doc/crossed_record.rst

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
