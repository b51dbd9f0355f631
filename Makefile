# rowcharge build and checks

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK := ihp-sg13g2
export SPICE_USERINIT_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists unit test signoff channel seeds clean

all: netlists

netlists: $(NETLISTS)

# Netlist one leaf schematic as a subcircuit
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; exit 1; }

# Solve the channel at every corner of the specification and keep its node voltages as
# every bench's starting values (rowcharge/nodeset.py says why and how)
build/nodeset/channel.spice: $(NETLISTS) benches/hold.spice benches/board.spice benches/detector.spice spice/rowcharge.spice rowcharge/nodeset.py $(wildcard benches/seeds/*.spice) signoff/rowcharge.limits.toml
	@mkdir -p build/nodeset
	$(PYTHON) -m rowcharge.nodeset solve build/nodeset $@

# Write the latest corner solutions back as the committed seeds, after a change of the circuits
seeds: build/nodeset/channel.spice
	$(PYTHON) -m rowcharge.nodeset seeds build/nodeset

# Unit tests of the measurement, trim and detector code
unit:
	$(PYTHON) -m pytest -v tests

# Every configuration in signoff/, whole
signoff: netlists build/nodeset/channel.spice
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# The project's test command
test: unit signoff

# The channel at tt with its figures
channel: netlists build/nodeset/channel.spice
	signoff sim signoff/rowcharge.toml channel --corner tt

# Run one block deck at tt from the project root
block-%: netlists
	@mkdir -p build/blocks
	cd build/blocks && ngspice -b ../../benches/blocks/$*.spice 2>&1 | tee $*.log

clean:
	rm -rf build
