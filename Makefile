XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' --rcfile $(XSCHEMRC)
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

MODEL := build/model/topcsa.osdi

.PHONY: all model netlist layout layout-plot nodesets test pytest signoff pulse noise-breakdown reset-device loop-steps trim-sweep copy-ratio sizing crossings enc-cdet linearity-record plots datasheet-table least-leakage clean

all: netlist model

# LEAF NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

# MODEL
model: $(MODEL)

$(MODEL): model/topcsa.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/csa.gds build/layout/csa_merged.spice

build/layout/csa.gds: layout/csa.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa.tcl
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# The channel benches simulate this netlist: signoff's extraction with each transistor's fingers as one device.
build/layout/csa_merged.spice: build/layout/csa.gds build/xschem/csa.spice topcsa/merge.py
	signoff extract signoff/csa.toml csa
	python3 -m topcsa.merge build/extracted/csa.spice build/xschem/csa.spice --output $@

layout-plot: doc/plots/csa_layout.png

doc/plots/csa_layout.png: build/layout/csa.gds layout/plot.py
	klayout -zz -r layout/plot.py

# TESTS AND SIGN-OFF
# signoff's verdict is the last line that this target prints.
test: netlist model layout pytest signoff

pytest:
	python3 -m pytest -q

signoff: netlist model layout
	@echo "--- signoff/pending"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# DESIGN RUNS
pulse: netlist layout
	signoff sim signoff/topcsa.toml pulse --corner $(CORNER)

noise-breakdown: netlist layout
	signoff sim signoff/topcsa.toml noise_breakdown --corner $(CORNER)

reset-device: netlist
	python3 -m topcsa.noise --reset-device --netlist build/xschem/csa.spice --folder build/reset_device

loop-steps: netlist layout
	signoff sim signoff/topcsa.toml loop_steps --corner $(CORNER) --samples 0

trim-sweep: netlist layout
	signoff sim signoff/topcsa.toml trim_sweep --corner $(CORNER)

# 100 fixed mismatch seeds of the PZ copy ratio at tt, summarized in doc/copy_ratio.md
COPY_RATIO_RUN := signoff sim signoff/topcsa.toml copy_ratio --corner tt --samples 100 --schematic

copy-ratio: netlist
	$(COPY_RATIO_RUN)
	python3 -m topcsa.copy_ratio build/signoff/topcsa.sim.copy_ratio/spec/copy_ratio --samples 100 --command "$(COPY_RATIO_RUN)"

sizing:
	python3 -m topcsa.sizing

# Nodesets of the channel's blocks, from the operating point at ss_cold. Rerun after a change that moves a level.
LEVELS_RUN := signoff sim signoff/topcsa.toml levels --corner ss_cold --samples 0

nodesets: netlist layout
	$(LEVELS_RUN)
	python3 -m topcsa.nodesets build/signoff/topcsa.sim.levels/spec/levels/ss_cold --write --command "make nodesets"

# RECORDS OUTSIDE CI
crossings: netlist layout
	python3 crossings/run.py

# Model records. The worst corner for noise is ss_hot. The runs go first and the record is written after them
# even when one fails, so that the failure is recorded.
ENC_MODEL_RUN := signoff sim signoff/topcsa.toml model --corner tt,ss_hot --samples 0
ENC_NOISE_RUN := signoff sim signoff/topcsa.toml noise --corner tt,ss_hot --samples 0

enc-cdet: netlist model layout
	-$(ENC_MODEL_RUN)
	-$(ENC_NOISE_RUN)
	python3 -m topcsa.records enc --corners tt,ss_hot --output doc/enc_cdet.md --plot doc/plots/enc_cdet.png \
		--command "$(ENC_MODEL_RUN)" --command "$(ENC_NOISE_RUN)" --command "python3 -m topcsa.records enc --corners tt,ss_hot"

LINEARITY_MODEL_RUN := signoff sim signoff/topcsa.toml model --corner tt --samples 0
LINEARITY_RUN := signoff sim signoff/topcsa.toml linearity --corner tt --samples 0

linearity-record: netlist model layout
	-$(LINEARITY_MODEL_RUN)
	-$(LINEARITY_RUN)
	python3 -m topcsa.records linearity --corners tt --output doc/linearity.md \
		--command "$(LINEARITY_MODEL_RUN)" --command "$(LINEARITY_RUN)" --command "python3 -m topcsa.records linearity --corners tt"

# DATASHEET
# The plots need matplotlib beside numpy. Each is drawn from a run at tt, whose command is printed under it.
PULSES_RUN := signoff sim signoff/topcsa.toml detector_pulses --corner tt --samples 0
NOISE_RUN := signoff sim signoff/topcsa.toml noise_breakdown --corner tt --samples 0
TRIM_RUN := signoff sim signoff/topcsa.toml trim_sweep --corner tt --samples 0
RUNS := build/signoff/topcsa.sim

plots: netlist layout layout-plot
	$(PULSES_RUN)
	python3 -m topcsa.plots pulses $(RUNS).detector_pulses/spec/detector_pulses/tt doc/plots/pulses.png --command "$(PULSES_RUN)"
	$(NOISE_RUN)
	python3 -m topcsa.plots noise $(RUNS).noise_breakdown/spec/noise_breakdown/tt doc/plots/noise_spectrum.png --command "$(NOISE_RUN)"
	$(TRIM_RUN)
	python3 -m topcsa.plots trim $(RUNS).trim_sweep/spec/trim_sweep/tt doc/plots/trim_map.png --command "$(TRIM_RUN)"

# The results tables of doc/datasheet.md and README.md and the datasheet's bench figures, from the last whole sign-off run
datasheet-table:
	python3 -m topcsa.datasheet build/signoff/topcsa/spec --update doc/datasheet.md --update README.md --figures doc/datasheet.md

# Start-up at 5 pF with the detector leakage stepped down, at tt and ss_cold
LEAKAGE_RUN := signoff sim signoff/topcsa.toml startup --corner tt,ss_cold --samples 0 --at cdet=5e-12 --at ileak=1e-9,1e-10,3e-11,1e-11,1e-12,0

least-leakage: netlist layout
	@mkdir -p build
	$(LEAKAGE_RUN) > build/least_leakage.log; status=$$?; grep '^startup' build/least_leakage.log; exit $$status

clean:
	rm -rf build
