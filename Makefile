# rowcharge build and checks

SHELL := /bin/bash
comma := ,
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK := ihp-sg13g2
export SPICE_USERINIT_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.SECONDARY:

.PHONY: all netlists layout unit test signoff channel seeds crossings trim-mismatch code-change live-trim model-records clean

all: netlists

# Python packages of the benches, the model and the tests
build/requirements.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# Netlist one leaf schematic as a subcircuit
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; exit 1; }

# Draw a core leaf from its Magic script; the script writes CELL.gds in build/layout
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := csa reset

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -20 $(@D)/$*.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/fix_layers.py $@

# Extract a drawn leaf (capacitance only) as the sign-off simulates it
build/magic/%.spice: build/layout/%.gds build/netlist/%.spice signoff/core.toml
	signoff extract signoff/core.toml $* --to $(@D) --out build/signoff/extract_$*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

# Merge the extraction's parallel fingers, which the benches simulate
build/merged/%.spice: build/magic/%.spice rowcharge/merge.py
	$(PYTHON) -m rowcharge.merge $< $@

# Solve the channel at every corner of the specification and keep its node voltages as
# every bench's starting values (rowcharge/nodeset.py says why and how)
build/nodeset/channel.spice: $(NETLISTS) $(LAYOUTS:%=build/merged/%.spice) benches/hold.spice benches/board.spice benches/detector.spice spice/rowcharge.spice rowcharge/nodeset.py $(wildcard benches/seeds/*.spice) signoff/rowcharge.limits.toml
	@mkdir -p build/nodeset
	$(PYTHON) -m rowcharge.nodeset solve build/nodeset $@

# Write the latest corner solutions back as the committed seeds, after a change of the circuits
seeds: build/nodeset/channel.spice
	$(PYTHON) -m rowcharge.nodeset seeds build/nodeset

# Unit tests of the measurement, trim and detector code
unit: build/requirements.stamp
	$(PYTHON) -m pytest -v tests

# Every configuration in signoff/, whole
signoff: build/requirements.stamp netlists build/nodeset/channel.spice
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# The project's test command
test: unit signoff

# The channel at tt with its figures, printing each part of the run as it starts
channel: build/requirements.stamp netlists build/nodeset/channel.spice
	@rm -rf build/signoff/channel
	@signoff sim signoff/rowcharge.toml channel --corner tt --out build/signoff/channel & sim=$$!; \
	tail -F --pid=$$sim -s 2 build/signoff/channel/spec/channel/tt/run.log 2>/dev/null \
	  | grep --line-buffered '^channel:'; \
	wait $$sim

# Each block's shortest bench at the crossings of process, supply, temperature and
# passives outside the sign-off corners (a record, not part of make test)
crossings: netlists build/nodeset/channel.spice
	$(PYTHON) benches/crossings.py build/crossings

# Run one block deck at tt from the project root
block-%: netlists
	@mkdir -p build/blocks
	cd build/blocks && ngspice -b ../../benches/blocks/$*.spice 2>&1 | tee $*.log

# The trim search on ten mismatch samples at each extreme corner, with every sample's codes
trim-mismatch: netlists build/nodeset/channel.spice
	@status=0; \
	for corner in ss_hot ff_cold; do \
	  out=build/signoff/trim_$$corner; \
	  signoff sim signoff/rowcharge.toml trim --corner $$corner --samples 10 --out $$out -j 2 || status=1; \
	  runs=$$(ls -d $$out/spec/trim/*/ 2>/dev/null | sort -V); \
	  [ -n "$$runs" ] || { echo "trim at $$corner left no runs in $$out"; status=1; }; \
	  for run in $$runs; do \
	    echo "== trim $$(basename $$run)"; \
	    cat $$run/command.log || status=1; \
	  done; \
	done; \
	exit $$status

# A live trim-code change from 0 to 16 and back at tt, and the trim search replayed with
# live code changes in one transient beside the fresh-op search (records/records.toml)
code-change: netlists build/nodeset/channel.spice
	signoff sim records/records.toml code_change --corner tt --out build/signoff/code_change

live-trim: netlists build/nodeset/channel.spice
	signoff sim records/records.toml live_trim --corner tt --out build/signoff/live_trim
	cat build/signoff/live_trim/spec/live_trim/tt/command.log

clean:
	rm -rf build

# The model's records from its parameters fitted at every corner: the ENC at 1 us, the
# Am-241 line through a threshold scan, the count rate, the servo after power-up and the
# trim with noise; the datasheet's curves are copied into doc/
MODEL_RUN := build/signoff/model_records
MODEL_PARAMETERS = $(foreach corner,tt ss_hot ss_cold ff_cold,$(MODEL_RUN)/spec/model/$(corner)/model_parameters.json)

model-records: build/requirements.stamp netlists build/nodeset/channel.spice
	signoff sim signoff/rowcharge.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out $(MODEL_RUN)
	@for record in enc spectrum rate power-up noisy-trim; do \
	  echo "== model record $$record"; \
	  extra=""; [ $$record = enc ] && [ -f doc/enc_cdet.csv ] && extra="--points doc/enc_cdet.csv"; \
	  $(PYTHON) -m rowcharge.records $$record $(MODEL_PARAMETERS) $$extra --out build/records || exit 1; \
	done
	cp build/records/enc.png doc/model_enc.png
	cp build/records/spectrum_tt.png doc/model_spectrum_tt.png
	cp build/records/rate_tt.png doc/model_rate_tt.png

.PHONY: noise-table rate-limit power-up plots

# The table of noise contributions at every corner, from the enc bench's own runs at the
# code that the trim gives there
NOISE_CORNERS := tt ss_hot ss_cold ff_cold
NOISE_RUN := build/signoff/noise_enc

noise-table: build/requirements.stamp netlists build/nodeset/channel.spice
	signoff sim signoff/rowcharge.toml enc --corner $(subst $(eval) ,$(comma),$(NOISE_CORNERS)) -j 2 --out $(NOISE_RUN)
	$(PYTHON) -m rowcharge.noise_table write doc/noise_table.rst \
	  $(foreach corner,$(NOISE_CORNERS),$(NOISE_RUN)/spec/enc/$(corner))

# One run at tt above the count-rate limit, with the recovery after it
rate-limit: build/requirements.stamp netlists build/nodeset/channel.spice
	signoff sim records/records.toml rate_limit --corner tt --out build/signoff/rate_limit

# The servo's first milliseconds from power-up at tt, every node starting at 0
power-up: build/requirements.stamp netlists
	signoff sim records/records.toml power_up --corner tt --out build/signoff/power_up

# Shaper pulses, tau_f against code and ENC against detector capacitance from their own
# runs, one simulation at a time, drawn into doc/
PULSE_CORNERS := tt ss_cold ff_cold
TAU_CORNERS := tt ss_hot ss_cold ff_cold

plots: build/requirements.stamp netlists build/nodeset/channel.spice
	@for corner in $(PULSE_CORNERS); do \
	  signoff sim signoff/rowcharge.toml linearity --corner $$corner --samples 0 -j 1 --out build/signoff/plot_linearity_$$corner || exit 1; \
	done
	@for corner in $(TAU_CORNERS); do \
	  signoff sim records/records.toml tau_codes --corner $$corner -j 1 --out build/signoff/plot_tau_$$corner || exit 1; \
	done
	signoff sim records/records.toml noise_table --corner tt --at cdet=0,2p,4p,6p,8p,10p -j 1 --out build/signoff/plot_enc
	$(PYTHON) -m rowcharge.plots pulses doc/shaper_pulses.png \
	  $(foreach corner,$(PULSE_CORNERS),build/signoff/plot_linearity_$(corner)/spec/linearity/$(corner))
	$(PYTHON) -m rowcharge.plots tau doc/tau_codes.png \
	  $(foreach corner,$(TAU_CORNERS),build/signoff/plot_tau_$(corner)/spec/tau_codes/$(corner))
	$(PYTHON) -m rowcharge.plots enc doc/enc_cdet.png doc/enc_cdet.csv build/signoff/plot_enc/spec/noise_table/tt_cdet_*
