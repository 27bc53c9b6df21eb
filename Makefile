# ostinato-doubler build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim states loop step-record test pytest signoff clean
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

# Record the step from settled no load to 80 uA at the slow and fast corners, two runs at once
# A case with no recovery time, or one above 20 us, is written as a failure; the command fails
# only when a run gave no figures.
STEP_CORNERS := slow_cold fast_hot
step-record: all
	@mkdir -p build/records
	@rm -f build/records/step.md
	@echo "step-record: settled no load to 80 uA at $(STEP_CORNERS), about 20 CPU-minutes each"
	@for corner in $(STEP_CORNERS); do \
	  rm -rf build/signoff/step_$$corner; \
	  signoff sim benches/records.toml step --corner $$corner --samples 0 --out build/signoff/step_$$corner \
	    >build/records/step_$$corner.log 2>&1 & \
	done; wait
	@{ echo "# Load step from no load to 80 uA"; echo; \
	  echo "Schematic netlists, from \`make step-record\`, which runs \`signoff sim benches/records.toml step --corner CORNER\`."; \
	  echo "The recovery time runs from the step until VOUT stays within 3% of 1.75·VIN, and it must be at most 20 us."; \
	  echo; \
	  echo "| Corner | Lowest VOUT (V) | Droop (mV) | VOUT at firing (V) | VOUT at release (V) | Lowest VCTR (V) | Peak VOUT after (V) | Recovery (us) | CPU (s) | Result |"; \
	  echo "|---|---|---|---|---|---|---|---|---|---|"; } >build/records/step.md
	@status=0; for corner in $(STEP_CORNERS); do \
	  log=build/signoff/step_$$corner/spec/step/$$corner/run.log; \
	  line=$$(grep "^step $$corner:" build/records/step_$$corner.log | head -n 1); \
	  value() { echo "$$line" | tr ',' '\n' | sed -n "s/^ *$$1=\(.*\)$$/\1/p" | head -n 1; }; \
	  cpu=$$(sed -n 's/^Total analysis time (seconds) = *//p' $$log | tail -n 1); \
	  stopped=$$(sed -n 's/^step: the transient stopped at \(.*\)$$/, the transient stopped at \1/p' $$log | head -n 1); \
	  back=$$(value t_back_us); \
	  if [ -z "$$(value vout_min)" ]; then result="failed: the run gave no figures$$stopped"; back=-; status=1; \
	  elif [ -z "$$back" ] || [ "$$back" = none ]; then result="failed: VOUT not back within 3%$$stopped"; back=-; \
	  elif awk "BEGIN { exit !($$back > 20) }"; then result="failed: above 20 us"; \
	  else result="met"; fi; \
	  echo "| $$corner | $$(value vout_min) | $$(value droop_mv) | $$(value fire_vout_v) | $$(value release_vout_v) | $$(value vctr_min) | $$(value vout_peak) | $$back | $${cpu:--} | $$result |" >>build/records/step.md; \
	done; cat build/records/step.md; exit $$status

# Run the measurement tests and the whole sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@echo "Pending items (signoff/pending):"; cat signoff/pending; echo
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
