# ostinato-doubler build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim states loop blocks lock-points acquire-record inphase-record crossings-record crossing-runs test pytest signoff clean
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

# Run every block's shortest bench at the crossings of the specification's ranges, two runs at once
# slow_cold is itself the crossing of slow devices, cold and 1.08 V. Narrow a rerun with CROSSING_BENCHES
# or CROSSING_CORNERS: the table is written from every run folder present.
CROSSING_ALL_CORNERS := slow_cold fast_hot_low_vin fast_hot_wcs_passives slow_cold_bcs_passives
CROSSING_ALL_BENCHES := sensing_decisions upper_stage_switch ctrl_cosim ring_frequency sync_settle
CROSSING_CORNERS := $(CROSSING_ALL_CORNERS)
CROSSING_BENCHES := $(CROSSING_ALL_BENCHES)
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=build/records/crossings/$(bench).%.log))

CROSSING_FIGURES_sensing_decisions := wrong_decisions res_ns_max e_cmp_pj_max kick_diff_mv_max filter_tau_ns ladder_ua
CROSSING_FIGURES_upper_stage_switch := r_on_n_ohm r_on_p_ohm reverse_pct q_forward_out_pc
CROSSING_FIGURES_ctrl_cosim := decision_mismatches vin_level
CROSSING_FIGURES_ring_frequency := f_full_mhz f_floor_khz dlnf_dv_max
CROSSING_FIGURES_sync_settle := settle_periods periods_run

CROSSING_BUDGET_sensing_decisions := 0 wrong, 100 ns at 1 mV, 0.5 pJ, 2 mV kick, 120 ns
CROSSING_BUDGET_upper_stage_switch := none set on the page
CROSSING_BUDGET_ctrl_cosim := 0 mismatches
CROSSING_BUDGET_ring_frequency := full speed 12 MHz at slow_cold, floor below the no-load limit (36, 56, 91 kHz)
CROSSING_BUDGET_sync_settle := within 18 degrees of antiphase within 20 periods

crossings-record: all
	@$(MAKE) --no-print-directory -j2 crossing-runs
	@echo "crossings: writing build/records/crossings.md"
	@{ echo "Made by \`make crossings-record\` from the schematic with wire loads. Each run names the commit of its cells and benches, with + for local changes."; \
	  echo "A void run is one that signoff rejects for an ngspice error, and its figures are left out."; \
	  echo; echo "| Bench | Crossing | Run | Figures | Budget |"; echo "|---|---|---|---|---|"; \
	  for bench in $(CROSSING_ALL_BENCHES); do for corner in $(CROSSING_ALL_CORNERS); do \
	    log=build/records/crossings/$$bench.$$corner.log; \
	    runlog=$$(ls build/records/crossings/$$bench.$$corner/spec/$$bench/*/run.log 2>/dev/null | head -n 1); \
	    case $$bench in \
	      sensing_decisions) figures="$(CROSSING_FIGURES_sensing_decisions)"; budget="$(CROSSING_BUDGET_sensing_decisions)";; \
	      upper_stage_switch) figures="$(CROSSING_FIGURES_upper_stage_switch)"; budget="$(CROSSING_BUDGET_upper_stage_switch)";; \
	      ctrl_cosim) figures="$(CROSSING_FIGURES_ctrl_cosim)"; budget="$(CROSSING_BUDGET_ctrl_cosim)";; \
	      ring_frequency) figures="$(CROSSING_FIGURES_ring_frequency)"; budget="$(CROSSING_BUDGET_ring_frequency)";; \
	      sync_settle) figures="$(CROSSING_FIGURES_sync_settle)"; budget="$(CROSSING_BUDGET_sync_settle)";; \
	    esac; \
	    if [ ! -f $$log ]; then echo "| $$bench | $$corner | not run | | $$budget |"; continue; fi; \
	    status=$$(sed -n 's/^exit = //p' $$log); commit=$$(sed -n 's/^commit = //p' $$log); \
	    stops=$$(grep -c 'Timestep too small' $${runlog:-/dev/null}); \
	    if [ "$$status" = 0 ]; then run="ran at $$commit"; \
	    else run="void at $$commit (exit $$status): $$(head -n 1 $$log | sed 's/^[^:]*: //' | cut -c1-90 | tr '|' '/')"; figures=""; fi; \
	    [ "$$stops" -gt 0 ] && run="$$run; timestep stops: $$stops"; \
	    values=""; for figure in $$figures; do \
	      value=$$(awk -v name=$$figure '$$1 == name && $$2 == "=" { value = $$3 } END { if (value != "") printf "%.4g", value }' $${runlog:-/dev/null}); \
	      values="$$values$$figure $${value:-none}, "; done; \
	    points=$$(awk '$$1 == "ring:" { printf "%s V %s, ", $$6, ($$2 > 0 ? sprintf("%.4g MHz", $$2) : "none") }' $${runlog:-/dev/null}); \
	    [ -n "$$points" ] && values="$${values}frequency at VCTR: $$points"; \
	    echo "| $$bench | $$corner | $$run | $${values%, } | $$budget |"; \
	  done; done; \
	  echo; echo "vctr_pump is not run here: its deck is not on benches/blocks.toml, names the PDK's models and sets its own supply and temperature."; \
	} >build/records/crossings.md
	@cat build/records/crossings.md

crossing-runs: $(CROSSING_RUNS)

# Run one bench at one crossing into its own folder; a failed run is kept for the table
build/records/crossings/%.log: all
	@mkdir -p $(@D)
	@rm -rf $(@D)/$*
	@echo "crossings: signoff sim benches/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) $(CROSSING_AT_$*)"
	@signoff sim benches/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 $(CROSSING_AT_$*) \
	  --out $(@D)/$* >$@.part 2>&1; echo "exit = $$?" >>$@.part
	@echo "commit = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem spice benches || echo +)" >>$@.part
	@mv $@.part $@

# The locked slow_cold corner sets no vin_nom, which ctrl_cosim takes as its supply
CROSSING_AT_ctrl_cosim.slow_cold := --at vin_nom=1.08

# Run the measurement tests and the whole sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@echo "Pending items (signoff/pending):"; cat signoff/pending; echo
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
