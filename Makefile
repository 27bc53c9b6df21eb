# ostinato-doubler build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim states loop sync-record test pytest signoff clean
all: netlists cosim states

STATES := build/states/antiphase.inc build/states/offset.inc
states: $(STATES)

# Write the settled initial conditions of the benches
build/states/%.inc: benches/settled_state.py
	@mkdir -p $(@D)
	python3 benches/settled_state.py $* $@

netlists: $(NETLISTS)

COSIM := build/cosim/doubler_ctrl_cosim.so build/cosim/doubler_ctrl_settled_cosim.so

cosim: $(COSIM)

build/cosim/doubler_ctrl_cosim.so: rtl/doubler_ctrl_cosim.sv rtl/doubler_ctrl.sv
build/cosim/doubler_ctrl_settled_cosim.so: benches/cosim/doubler_ctrl_settled_cosim.sv rtl/doubler_ctrl.sv rtl/doubler_ctrl_cosim.sv

# Build a Verilator library for d_cosim
# vlnggen names its library after the first source ending in .v, so the wrapper is linked under that name.
build/cosim/%.so:
	@mkdir -p $(@D)
	rm -rf $@ $(@D)/$*_obj_dir
	ln -sf ../../$(firstword $^) $(@D)/$*.v
	cd $(@D) && ngspice vlnggen -- -Wall --top-module $* \
	  $(addprefix ../../,$(wordlist 2,$(words $^),$^)) $*.v >$*.log 2>&1
	@test -f $@ || { echo "vlnggen wrote no $@ (see build/cosim/$*.log)"; exit 1; }

# Netlist one leaf cell
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlists -N $(notdir $@) $< >build/netlists/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/netlists/$*.log)"; exit 1; }

# Run the closed loop at typical, 50 uA, showing the bench's progress
# The command fails only when the run gave no figures; rows missed at this corner are printed by signoff.
LOOP_RUN := build/signoff/records.sim.loop/spec/loop/typical_iload_5e-05_vdd_1.2
loop: all
	@rm -rf $(LOOP_RUN) build/loop.log
	@echo "loop: closed loop at typical, 1.2 V, 50 uA; each line is half a decision of simulated time"
	@signoff sim benches/records.toml loop --corner typical --samples 0 --at iload=50e-6 --at vdd=1.2 \
	  >build/loop.log 2>&1 & pid=$$!; shown=0; \
	while kill -0 $$pid 2>/dev/null; do \
	  sleep 5; \
	  count=$$(grep -c '^loop:' $(LOOP_RUN)/run.log 2>/dev/null); \
	  if [ "$${count:-0}" -gt $$shown ]; then grep '^loop:' $(LOOP_RUN)/run.log | tail -n +$$((shown + 1)); shown=$$count; fi; \
	done; \
	wait $$pid; cat build/loop.log; \
	if grep -q '^vout_error_pct = [-0-9]' $(LOOP_RUN)/post.log 2>/dev/null; then \
	  echo "loop: the run gave its figures (rows marked missed are not met at this corner)"; \
	else echo "loop: the run gave no figures (see $(LOOP_RUN)/run.log and post.log)"; exit 1; fi

# Record the synchronizer's pull-in from ten starts, with the skew on either half, at typical and slow_cold
# Every case stays in the table, and the command fails when any case misses.
SYNC_RUN := build/signoff/sync_record
SYNC_STARTS := 0,1,2,3,4,5,6,7,8,9
sync-record: netlists
	@rm -rf $(SYNC_RUN)
	@echo "sync-record: 40 cases of sync_settle, two at a time"
	signoff sim benches/blocks.toml sync_settle --corner typical,slow_cold --at start=$(SYNC_STARTS) \
	  --at skew_half=0,1 -j 2 --out $(SYNC_RUN); \
	python3 benches/sync_record.py $(SYNC_RUN) build/records/sync_settle.md

# Run the measurement tests and the whole sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@echo "Pending items (signoff/pending):"; cat signoff/pending; echo
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
