# ostinato-doubler build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim states loop test pytest signoff clean
all: netlists cosim states

STATES := build/states/antiphase.inc build/states/offset.inc
states: $(STATES)

# Write the settled initial conditions of the benches
build/states/%.inc: benches/settled_state.py
	@mkdir -p $(@D)
	python3 benches/settled_state.py $* $@

netlists: $(NETLISTS)

COSIM := build/cosim/doubler_ctrl_cosim.so
COSIM_SOURCES := rtl/doubler_ctrl.sv rtl/doubler_ctrl_cosim.sv

cosim: $(COSIM)

# Build the Verilator library for d_cosim
# vlnggen names its library after the first source ending in .v, so the wrapper is linked under that name.
$(COSIM): $(COSIM_SOURCES)
	@mkdir -p $(@D)
	rm -rf $@ $(@D)/doubler_ctrl_cosim_obj_dir
	ln -sf ../../rtl/doubler_ctrl_cosim.sv $(@D)/doubler_ctrl_cosim.v
	cd $(@D) && ngspice vlnggen -- -Wall --top-module doubler_ctrl_cosim \
	  ../../rtl/doubler_ctrl.sv doubler_ctrl_cosim.v >vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen wrote no $@ (see build/cosim/vlnggen.log)"; exit 1; }

# Netlist one leaf cell
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlists -N $(notdir $@) $< >build/netlists/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/netlists/$*.log)"; exit 1; }

# Run the closed loop at typical, 50 uA, with room for a whole run
loop: all
	signoff sim benches/records.toml loop --corner typical --samples 0 --at iload=50e-6 --at vdd=1.2

# Run the measurement tests and the whole sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@echo "Pending items (signoff/pending):"; cat signoff/pending; echo
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
