# Ullic build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_RUNS := build/signoff/ullic.sim.loop/spec/loop
OSC_RUNS := build/signoff/ullic.sim.osc/spec/osc

.PHONY: all test layout extract pytest signoff loop agreement osc beta tuning lock-plot doc-plots cosim model-tables clean

all: test

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Check everything, as CI does
test: layout extract pytest signoff

# Draw ring_core into an empty build/layout
layout:
	rm -rf build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/draw.tcl </dev/null
	test -f build/layout/ring_core.mag

# Extract the drawn ring and merge its parallel fingers
extract:
	signoff extract signoff/ring_core.toml ring_core -D merged=
	$(PYTHON) layout/merge.py build/extracted/ring_core.spice build/extracted/ring_core_merged.spice

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Run the closed loop at typical and draw its lock transients
# signoff sim exits non-zero while model_agreement has no figure, so the target checks that
# every run drew its lock transient instead.
loop:
	-signoff sim signoff/ullic.toml loop --corner tt
	@for ratio in 6 7 8; do run=$(LOOP_RUNS)/tt_ratio_$$ratio; \
	  test -f $$run/lock.png || { echo "no lock transient in $$run"; exit 1; }; \
	  echo "lock transient: $$run/lock.png"; done

# Step the reference by 0.1 % after the judged window and compare the loop with the model
agreement:
	ULLIC_LOOP_STEP=1 signoff sim signoff/ullic.toml loop --corner $(CORNER) --at ratio=8 --out build/agreement

# Run the free-running oscillator bench at one corner (CORNER=tt)
CORNER ?= tt
osc:
	signoff sim signoff/ullic.toml osc --corner $(CORNER)

# Measure the injection strength at every corner and temperature extreme
beta:
	signoff sim signoff/ullic.toml inject

# Draw the typical tuning curves into doc/
tuning:
	$(PYTHON) -m ullic.tuning --folder build/tuning --plot doc/tuning_curves.png

# Copy the typical lock transient at ratio 8 into doc/ after make loop
lock-plot:
	cp $(LOOP_RUNS)/tt_ratio_8/lock.png doc/lock_transient.png

# Run the model bench at each corner and write its figures into ullic/model_tables.py
MODEL_RUNS := build/signoff/ullic.sim.model/spec/model
model-tables:
	@mkdir -p build/model_tables
	@for corner in tt ss ff; do \
	  signoff sim signoff/ullic.toml model --corner $$corner; \
	  cp $(MODEL_RUNS)/$$corner/model_params.json build/model_tables/$$corner.json || exit 1; done
	$(PYTHON) -m ullic.tables build/model_tables/tt.json build/model_tables/ss.json build/model_tables/ff.json

# Draw the phase responses of make beta's runs and the model's acquisition into doc/
doc-plots:
	$(PYTHON) -m ullic.plots --inject build/signoff/ullic.sim.inject/spec/inject --doc doc

# Run the logic in ngspice alone
cosim:
	sh benches/behavioural/cosim_smoke.sh build/cosim

clean:
	rm -rf build
