# kulamp build

BLOCKS := kulamp_bias kulamp_ota kulamp_fbnet
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
PYTHON_EXE ?= $(shell command -v python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

SCHEMATIC_PNGS := doc/kulamp_bias_schematic.png doc/kulamp_ota_schematic.png
LAYOUTS := $(BLOCKS:%=build/layout/%.gds) build/layout/kulamp.gds
LAYOUT_PNGS := $(BLOCKS:%=doc/%_layout.png) doc/kulamp_layout.png

.PHONY: all netlists schematic-png layout layout-png plots sequencer model tb flow integrate integration-png wake crossings opoints noise noise-devices test check-measure signoff pending clean

all: netlists layout sequencer model

netlists: $(NETLISTS)

schematic-png: $(SCHEMATIC_PNGS)

sequencer: build/kulamp_seq.vvp

model: build/kulamp_model.vvp

layout: $(LAYOUTS) build/layout/kulamp.lef build/kulamp_macro.spice

layout-png: $(LAYOUT_PNGS)

# Netlist each leaf schematic as a subcircuit
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# Draw each schematic's picture for doc/
# make schematic-png generates the committed doc/*_schematic.png files.
doc/%_schematic.png: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/png $(HOME)/.xschem
	xschem -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0' \
		--svg --plotfile build/png/$*.svg $<
	rsvg-convert -w 1400 build/png/$*.svg -o $@

# Draw each block in Magic with the kit's device generators, each in a folder of its own
# Magic exits 0 after a Tcl error, so the old GDS goes first and cannot pass the check
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# Assemble the macro from the drawn blocks; its script also writes the LEF
build/layout/kulamp.gds: $(BLOCKS:%=build/layout/%.gds)
build/layout/kulamp.lef: build/layout/kulamp.gds
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# Netlist of the whole macro for its LVS: the leaf blocks and the top level
build/kulamp_macro.spice: $(NETLISTS) spice/kulamp.spice
	cat $^ > $@

# Draw each layout's picture for doc/
# make layout-png generates the committed doc/*_layout.png files with layout/plot_layout.py.
doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# Draw the datasheet's plots from a sign-off run (RUN=folder for another run)
# make plots generates the committed doc/kulamp_{wake,loop,slew,mismatch,noise}.png files with doc/plot_figures.py,
# which reads doc/kulamp_noise_before.csv, written by its --export-noise from the run named in that file.
RUN ?= build/signoff/kulamp
plots:
	$(PYTHON) doc/plot_figures.py $(RUN) doc

# Compile the sequencer for d_cosim
build/kulamp_seq.vvp: rtl/kulamp_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Run the sequencer bench and reset test in Icarus
tb:
	sh tb/run_sequencer.sh

# Take the sequencer through the OpenROAD flow and time it at both corners
flow:
	sh flow/run_flow.sh

# Place, power and route the macro beside the sequencer's cells with the stock flow
integrate: build/layout/kulamp.lef
	sh flow/run_integration.sh

build/integrate/kulamp_top.def: build/layout/kulamp.lef flow/integrate.tcl flow/kulamp_top.v rtl/kulamp_seq.sv
	sh flow/run_integration.sh

# Draw the integrated floorplan from the routed DEF
# make integration-png generates the committed doc/kulamp_integration.png with flow/plot_integration.py.
integration-png: doc/kulamp_integration.png

doc/kulamp_integration.png: build/integrate/kulamp_top.def build/layout/kulamp.gds flow/plot_integration.py
	$(PYTHON_EXE) flow/plot_integration.py $< build/layout/kulamp.lef build/layout/kulamp.gds $@

# Compile the real-number model with its testbench, at its typical parameters
build/kulamp_model.vvp: model/kulamp_model.sv model/kulamp_model_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Run the main job: the whole circuit waking at gain 4, typical corner
wake: all
	signoff sim signoff/kulamp.toml wake --corner typical

# Run the shortest bench of each block at the crossings of the ranges, on the extracted blocks;
# the operating points probe devices by name, so they run on the schematics
CROSSINGS := ss_cold_passives_low,ff_hot_low_supply,ff_hot_passives_high,ss_hot_low_supply
crossings: all
	signoff sim benches/crossings.toml wake loop openloop supply slew \
		--corner $(CROSSINGS) --at chop=0,1 --out build/crossings
	signoff sim benches/crossings.toml loop --corner $(CROSSINGS) --at inp=0.7 --at chop=0,1 \
		--out build/crossings_top_input
	signoff sim benches/crossings.toml offset --corner $(CROSSINGS) --out build/crossings_offset
	signoff sim benches/crossings.toml noise --corner $(CROSSINGS) --out build/crossings_noise
	signoff sim benches/crossings.toml opoint --schematic --corner $(CROSSINGS) --out build/crossings_opoint

# Print the core's operating points at the three corners, on the schematic
opoints: all
	signoff sim benches/crossings.toml opoint --schematic --corner typical,slow_cold,fast_hot --out build/opoints
	@for corner in typical slow_cold fast_hot; do \
		echo "Operating point at $$corner"; column -t build/opoints/spec/opoint/$$corner/opoint.txt; \
	done

# Print the noise, supply and common-mode estimates at the three corners, on the extracted blocks
# unless NOISE_FLAGS=--schematic. The noise rows set at typical alone read as missed at the other
# corners, so the noise run's status is ignored, and a run that printed no figures fails below.
NOISE_FLAGS ?=
noise: all
	-signoff sim signoff/kulamp.toml noise --corner typical,slow_cold,fast_hot --at all_gains=1 \
		-j 2 $(NOISE_FLAGS) --out build/noise
	signoff sim signoff/kulamp.toml psrr cmrr --corner typical,slow_cold,fast_hot \
		-j 2 $(NOISE_FLAGS) --out build/rejection
	@for bench in noise psrr cmrr; do \
		runs=build/rejection/spec/$$bench; suffix=; \
		if [ $$bench = noise ]; then runs=build/noise/spec/noise; suffix=_all_gains_1.0; fi; \
		logs="$$runs/typical$$suffix/post.log $$runs/slow_cold$$suffix/post.log $$runs/fast_hot$$suffix/post.log"; \
		for log in $$logs; do test -s $$log || { echo "no figures in $$log"; exit 1; }; done; \
		paste $$logs | awk -v bench=$$bench ' \
			BEGIN { printf "%-20s %12s %12s %12s\n", bench, "typical", "slow_cold", "fast_hot" } \
			$$1 != $$4 || $$1 != $$7 { print "figures differ between corners: " $$0; exit 1 } \
			{ printf "%-20s %12s %12s %12s\n", $$1, $$3, $$6, $$9 }' || exit 1; \
	done

# Rank the devices by their share of the output noise, on the schematics, where devices keep their names
# fast_hot is the noisiest corner. The rows set at typical alone read as missed there, so the
# simulation's status is ignored, and a run that made no table fails below.
noise-devices: all
	-signoff sim signoff/kulamp.toml noise --schematic --corner typical,fast_hot --at devices=1 \
		-j 2 --out build/noise_devices
	@for corner in typical fast_hot; do for gain in 4 8; do \
		table=$$(ls build/noise_devices/spec/noise/$${corner}_devices_*/noise_devices_g$$gain.txt) || exit 1; \
		echo "Largest noise sources at gain $$gain, $$corner, 10 Hz to 100 MHz"; \
		head -11 $$table | column -t; \
	done; done

check-measure:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: all
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory check-measure || status=1; \
	exit $$status

clean:
	rm -rf build
