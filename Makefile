# ostinato-doubler build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim states loop blocks lock-points acquire-record inphase-record test pytest signoff clean
all: netlists cosim states

STATES := build/states/antiphase.inc build/states/inphase.inc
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

# Run the block benches through signoff sim, one record a bench and corner (make -j2 blocks)
BLOCK_RUNS := ring_frequency.typical ring_frequency.slow_cold ring_frequency.fast_hot \
  sensing_decisions.typical sensing_decisions.slow_cold sensing_decisions.fast_hot \
  upper_stage_switch.slow_cold power_train_open_loop.typical ctrl_cosim.typical
BLOCK_RECORDS := $(BLOCK_RUNS:%=build/records/blocks/%.log) build/records/blocks/sensing_offset.mismatch.log

blocks: $(BLOCK_RECORDS)
	@grep -H ' = ' $^ | grep -v '^.*: *\*' || true

build/records/blocks/%.log: all
	@mkdir -p $(@D)
	@echo "blocks: signoff sim benches/blocks.toml $(basename $*) --corner $(subst .,,$(suffix $*))"
	@signoff sim benches/blocks.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 >$@.part 2>&1 \
	  || { echo "blocks: $* failed (see $@.part)"; exit 1; }
	@mv $@.part $@

# Take the comparator's offset over 20 mismatch seeds at typical
build/records/blocks/sensing_offset.mismatch.log: all
	@mkdir -p $(@D)
	@echo "blocks: signoff sim benches/blocks.toml sensing_offset --corner typical --samples 20"
	@signoff sim benches/blocks.toml sensing_offset --corner typical --samples 20 >$@.part 2>&1 \
	  || { echo "blocks: sensing_offset failed (see $@.part)"; exit 1; }
	@mv $@.part $@

# Search VCTR's lock point at every corner, VIN and load of the loop rows, and write the loop bench's table
lock-points: all
	python3 benches/lock_points.py benches/lock_points.inc --jobs 4

# Record start-up and acquisition from reset, with peak VOUT (typical at 50 uA, fast_hot at 20 uA)
ACQUIRE_CASES := typical:50e-6 fast_hot:20e-6
acquire-record: all
	@mkdir -p build/records/acquire
	@echo "| Corner | Load | Figures |" >build/records/acquire.md; echo "|---|---|---|" >>build/records/acquire.md
	@for case in $(ACQUIRE_CASES); do corner=$${case%%:*}; load=$${case#*:}; \
	  echo "acquire: signoff sim benches/records.toml acquire --corner $$corner --samples 0 --at iload=$$load"; \
	  signoff sim benches/records.toml acquire --corner $$corner --samples 0 --at iload=$$load \
	    --out build/records/acquire/$$corner >build/records/acquire/$$corner.log 2>&1; \
	  figures=$$(grep -h -E '^(t90_us|vout_peak|lock_time_us|vout_error_pct|reversals|simulated_us|time_points) = ' \
	    build/records/acquire/$$corner/spec/acquire/*/run.log build/records/acquire/$$corner/spec/acquire/*/post.log 2>/dev/null | tr '\n' ' '); \
	  echo "| $$corner | $$load A | $${figures:-no figures (see build/records/acquire/$$corner.log)} |" >>build/records/acquire.md; \
	done; cat build/records/acquire.md

# Record a closed-loop start with the halves in phase (typical and slow_cold at 50 uA)
INPHASE_CORNERS := typical slow_cold
inphase-record: all
	@mkdir -p build/records/inphase
	@echo "| Corner | Figures |" >build/records/inphase.md; echo "|---|---|" >>build/records/inphase.md
	@for corner in $(INPHASE_CORNERS); do \
	  echo "inphase: signoff sim benches/records.toml inphase --corner $$corner --samples 0 --at iload=50e-6"; \
	  signoff sim benches/records.toml inphase --corner $$corner --samples 0 --at iload=50e-6 \
	    --out build/records/inphase/$$corner >build/records/inphase/$$corner.log 2>&1; \
	  figures=$$(grep -h -E '^(phase_error_deg|settle_periods|periods_run|vout_mean_v|simulated_us|time_points) = ' \
	    build/records/inphase/$$corner/spec/inphase/*/run.log build/records/inphase/$$corner/spec/inphase/*/post.log 2>/dev/null | tr '\n' ' '); \
	  echo "| $$corner | $${figures:-no figures (see build/records/inphase/$$corner.log)} |" >>build/records/inphase.md; \
	done; cat build/records/inphase.md

# Run the measurement tests and the whole sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@echo "Pending items (signoff/pending):"; cat signoff/pending; echo
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
