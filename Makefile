SIGNOFF ?= signoff
CONFIG := signoff/ptap.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup loop loop-gains test pytest signoff pending blocks pdcp sample edges convarray pulses preset balance line noise model fit logic flow ctrl-layout mismatch held ripple corners wires crossings plots clean

# SET-UP
$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

setup: $(VENV)/ready

# CLOSED LOOP AT TT
# signoff prints a bench's output only when it ends, so the bench's own progress
# lines are followed from a file. The table is printed whatever rows are open,
# and signoff's exit status is kept.
PROGRESS_LOG := build/loop-progress.log

loop: setup
	@mkdir -p build && : > $(PROGRESS_LOG)
	@tail -n +1 -f $(PROGRESS_LOG) & follower=$$!; \
	PTAP_PROGRESS=$(CURDIR)/$(PROGRESS_LOG) $(SIGNOFF) sim $(CONFIG) loop --corner tt; status=$$?; \
	sleep 1; kill $$follower; \
	echo; cat build/signoff/ptap.sim.loop/spec/table.md || echo "no row table was written"; \
	exit $$status

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

pending:
	@cat signoff/pending

# K at each corner from the loop bench's output of the last signoff run: the model's,
# the transistors', the settling run's and the calibration's, beside model_agreement
loop-gains: setup
	@$(PYTHON) benches/loop/gains.py build/signoff/ptap/spec/loop

# BLOCK AND FINDING RUNS, RECORDED OUTSIDE CI
pdcp sample edges convarray: setup
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# pulse survival at the slow corner with 40 and 60% reference duty
pulses: setup
	$(SIGNOFF) sim $(CONFIG) pulses --corner ss

# preset settling from either rail and filter leakage
preset: setup
	$(SIGNOFF) sim $(CONFIG) preset

# balance point of the detector inputs and the charge into vctl
balance: setup
	$(SIGNOFF) sim $(CONFIG) balance --corner tt

# CI BENCHES ONE AT A TIME, EVERY CORNER
noise model: setup
	$(SIGNOFF) sim $(CONFIG) $@

# supply ripple on the held line, clean and rippled runs
ripple: setup
	$(SIGNOFF) sim $(CONFIG) ripple_study

# controller around the model, and its reset test
logic: setup
	$(SIGNOFF) sim $(CONFIG) logic

# stock OpenROAD flow on the controller
flow: setup
	$(SIGNOFF) sim $(CONFIG) flow

# model parameters alone at the typical corner
fit: setup
	$(SIGNOFF) sim $(CONFIG) fit --corner tt

# FULL SWEEPS, RECORDED OUTSIDE CI
# every code at both ends of the vctl window, the carry and stage-bias cases
line: setup
	$(SIGNOFF) sim $(CONFIG) line_sweep

# five seeds in both modes at the slow corner, then the bench's record of each seed
MISMATCH_LOG := build/signoff/ptap.sim.mismatch_seeds/spec/mismatch_seeds/ss/command.log

mismatch: setup
	$(SIGNOFF) sim $(CONFIG) mismatch_seeds --corner ss; status=$$?; \
	echo; sed -n '/^seed /,/^bars:/p' $(MISMATCH_LOG) | grep . || echo "no per-seed record was written"; \
	exit $$status

# converters in hold on the nominal line and seed hazel's copy, 400 and 500 MHz, at ss then ff,
# two ngspice runs at a time; each corner's printed figures stay in build/held-CORNER.log
HELD_CORNERS := ss ff

held: setup
	@status=0; \
	for corner in $(HELD_CORNERS); do \
	  PTAP_HELD_SET=full PTAP_HELD_WORKERS=2 $(SIGNOFF) sim $(CONFIG) held --corner $$corner --out build/held-$$corner \
	    > build/held-$$corner.log 2>&1 || status=1; \
	  echo "== held at $$corner"; cat build/held-$$corner.log; \
	done; \
	exit $$status

corners: setup
	$(SIGNOFF) sim $(CONFIG) loop

# LAYOUT PICTURE, from a flow run of its own in build/flow
ctrl-layout:
	rm -rf build/flow
	flow/run.sh build/flow
	$(PYTHON_EXE) flow/layout_plot.py

# DOUBLED WIRE LOAD, OUTSIDE CI
# Every corner bench of CI with each local net at 0.3 fF (doc/wire_loads.rst). signoff
# sim empties a bench's folder on each run, so each run is copied to build/wires, and
# two runs of one bench never share a tree.
WIRE_CWIRE := 0.3e-15
WIRE_RUNS := model-tt model-ss model-ff line-tt line-ss line-ff noise-tt noise-ss noise-ff \
             loop-tt loop-ss loop-ff mismatch-ss

wires: setup
	@status=0; \
	for run in $(WIRE_RUNS); do $(MAKE) --no-print-directory wires-$$run || status=1; done; \
	for run in $(WIRE_RUNS); do echo "== $$run"; cat build/wires/$$run/spec/table.md || echo "no row table"; done; \
	exit $$status

# one bench at one corner
wires-%: setup
	@mkdir -p build/wires && rm -rf build/wires/$* build/wires/$*.progress
	@bench=$$(echo $* | cut -d- -f1); corner=$$(echo $* | cut -d- -f2); \
	PTAP_PROGRESS=$(CURDIR)/build/wires/$*.progress \
	$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --at cwire=$(WIRE_CWIRE) > build/wires/$*.log 2>&1; status=$$?; \
	cp -r build/signoff/ptap.sim.$$bench build/wires/$* || status=1; \
	echo "$* exit $$status" | tee build/wires/$*.status; \
	exit $$status

# CORNER CROSSINGS
# Each leaf block's shortest bench at the crossings that the specification's
# ranges allow beside the three corners, then the converter array and the edge
# benches that work the converters and the edge pulses. Run with
# make -j2 -k crossings, one ngspice run a core; each run's printed figures stay
# in build/crossings.
CROSSING_BENCHES := pdcp preset sample line convarray edges
# one reference-offset case of the array, 20 cycles
CROSSING_ENV_convarray := CONVARRAY_CASES=long_reference
CROSSINGS := ss_cold ff_hot_low ss_low_passives ff_high_passives
CROSSING_ss_cold := --corner ss --at temp=-40
CROSSING_ff_hot_low := --corner ff --at temp=105 --at vdd=0.665
CROSSING_ss_low_passives := --corner ss --at rscale=0.85 --at cscale=0.85
CROSSING_ff_high_passives := --corner ff --at rscale=1.15 --at cscale=1.15

define crossing_run
crossing-$(1)-$(2): setup
	@mkdir -p build/crossings
	$$(CROSSING_ENV_$(1)) $$(SIGNOFF) sim $$(CONFIG) $(1) $$(CROSSING_$(2)) -j 1 --out build/crossings/$(1)-$(2) \
		> build/crossings/$(1)-$(2).log 2>&1; status=$$$$?; cat build/crossings/$(1)-$(2).log; exit $$$$status
endef

$(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(eval $(call crossing_run,$(bench),$(crossing)))))

crossings: $(foreach bench,$(CROSSING_BENCHES),$(addprefix crossing-$(bench)-,$(CROSSINGS)))

# PLOTS, from the records of make line and make noise
plots: setup
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements-plots.txt
	$(PYTHON) benches/line/tuning_plot.py
	$(PYTHON) doc/phase_noise.py

blocks: pdcp sample edges

clean:
	rm -rf build
