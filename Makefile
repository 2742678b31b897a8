# robgear: benches, sign-off and plots
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/robgear.sim

.PHONY: test unit signoff loop osc loop-corners clean

# the project's test command: unit tests, then sign-off of every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# main job: the loop at the typical corner, with its lock transient
loop:
	$(SIGNOFF) sim signoff/robgear.toml loop --corner tt
	cp $(SIM).loop/spec/loop/tt/lock_transient.png doc/lock_transient_tt.png

# tuning curves at the typical corner
osc:
	$(SIGNOFF) sim signoff/robgear.toml osc --corner tt
	cp $(SIM).osc/spec/osc/tt/tuning_curves.png doc/tuning_curves_tt.png

# the loop at the slow and fast corners (longer; results go to doc/runs/)
loop-corners:
	mkdir -p doc/runs
	for corner in slow fast; do \
	  $(SIGNOFF) sim signoff/robgear.toml loop --corner $$corner > doc/runs/loop_$$corner.txt 2>&1; \
	  echo "exit $$?" >> doc/runs/loop_$$corner.txt; \
	done

clean:
	rm -rf build
