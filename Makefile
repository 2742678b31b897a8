# robgear: benches, sign-off and plots
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/robgear.sim
CORES := $(shell nproc)
# signoff's jobs and the ngspice processes that a model or loop bench keeps at once,
# so that jobs times processes is the cores. With one process a bench every job is
# one ngspice run, deck or command alike, and no core idles while the deck benches
# run, on two cores as on eight.
PROCESSES ?= 1
JOBS ?= $(shell echo $$(( $(CORES) / $(PROCESSES) > 1 ? $(CORES) / $(PROCESSES) : 1 )))
export ROBGEAR_PROCESSES := $(PROCESSES)

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: test unit signoff layout layout-png vco-compare loop osc loop-corners model-params phase-noise crossings mismatch flow full-loop clean

# the project's test command: unit tests, then sign-off of every configuration
test: unit signoff

# the drawn ring, from the kit's device cells, and its extraction with each
# transistor's fingers joined (layout/fingers.py); none of it is committed
layout: build/extracted/vco_joined.spice

build/gds/vco.gds: layout/vco.py
	@mkdir -p build/gds
	$(KLAYOUT) -zz -rd gds=$@ -r layout/vco.py

build/extracted/vco_joined.spice: build/gds/vco.gds layout/fingers.py circuits/vco.spice signoff/robgear_vco.toml
	$(SIGNOFF) extract -D joined= signoff/robgear_vco.toml vco
	$(PYTHON) layout/fingers.py build/extracted/vco.spice $@

# the ring's picture in doc/, drawn from the same script
layout-png:
	@mkdir -p build/gds
	$(KLAYOUT) -zz -rd gds=build/gds/vco.gds -rd png=doc/vco_layout.png -r layout/vco.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# the drawn ring against its schematic at tt, and its wiring by node, into the
# figures of doc/vco_layout.md (doc/vco_layout.py writes them)
OSC_TT = --corner tt --samples 0 --at temp=27 --at vdd=1.2
OSC_POINT = spec/osc/tt_temp_27.0_vdd_1.2/osc_tuning.txt
vco-compare: layout
	$(SIGNOFF) run -j $(JOBS) signoff/robgear_vco.toml
	$(SIGNOFF) sim signoff/robgear.toml osc $(OSC_TT) --out $(SIM).osc_extracted
	$(SIGNOFF) sim signoff/robgear.toml osc $(OSC_TT) --schematic --out $(SIM).osc_schematic
	$(PYTHON) doc/vco_layout.py --extracted-osc $(SIM).osc_extracted/$(OSC_POINT) \
	  --schematic-osc $(SIM).osc_schematic/$(OSC_POINT) \
	  --netlist build/extracted/vco_joined.spice --report build/signoff/robgear_vco/report.json \
	  --run "make vco-compare on $$(date -u +%Y-%m-%d)"

# Every target that simulates the ring builds the drawn ring first, because the
# benches read its extraction.

# main job: the loop at the typical corner, with its lock transient
loop: layout
	@mkdir -p doc/runs; $(call loop_run,tt,doc/runs/loop_tt.txt,doc/lock_transient_tt.png); \
	agreement=$(SIM).loop_tt/spec/loop/tt/model_agreement.png; \
	if [ -f $$agreement ]; then cp $$agreement doc/model_agreement_tt.png; echo "loop tt: model against settling run in doc/model_agreement_tt.png"; \
	else echo "loop tt: no model agreement plot was drawn"; status=1; fi; exit $$status

# tuning curves at the typical corner (benches/osc_figures.py draws them)
osc: layout
	ROBGEAR_RUN="make osc of $$(date -u +%Y-%m-%d)" \
	  $(SIGNOFF) sim signoff/robgear.toml osc --corner tt --samples 0 --at temp=27 --at vdd=1.2
	cp $(SIM).osc/spec/osc/tt_temp_27.0_vdd_1.2/tuning_curves.png doc/tuning_curves_tt.png

# the model's parameters at every corner, for the logic bench (generated files,
# committed with this target as their generator). signoff sim exits 1 when a row
# misses at a corner that the row does not name, so only the collection judges.
model-params: layout
	-$(SIGNOFF) sim signoff/robgear.toml model --corner tt,slow,fast -j $(JOBS) --out $(SIM).model_params
	$(PYTHON) -m model.params collect $(SIM).model_params model/params \
	  "make model-params of $$(date -u +%Y-%m-%d) (signoff sim signoff/robgear.toml model --corner tt,slow,fast)"
	$(MAKE) phase-noise

# the phase noise by source at the slow corner's worst window point, from the
# committed parameters, its title naming the run that wrote them
phase-noise:
	$(PYTHON) -m model.figures phase-noise model/params/slow.json doc/phase_noise_slow.png

# the loop at the slow and fast corners (make loop runs tt); logs and plots are
# kept in doc/runs/
loop-corners: layout
	@mkdir -p doc/runs; worst=0; \
	for corner in slow fast; do \
	  $(call loop_run,$$corner,doc/runs/loop_$$corner.txt,doc/runs/lock_transient_$$corner.png); \
	  [ $$status -eq 0 ] || worst=$$status; \
	done; exit $$worst

# One loop bench run, in its own folder and with a process a core: signoff's rows go
# to the screen and to the log, followed by every figure the bench printed, the lock
# transient is copied, and the rows that have no figure yet are named. signoff sim
# exits 1 while any row has no figure, so its status is kept until the end.
define loop_run
{ echo "command: make $@ (signoff sim signoff/robgear.toml loop --corner $(1)), $$(git rev-parse --short HEAD 2>/dev/null)"; \
  echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
  ROBGEAR_PROCESSES=$(CORES) ROBGEAR_RUN="make $@ of $$(date -u +%Y-%m-%d)" \
  $(SIGNOFF) sim signoff/robgear.toml loop --corner $(1) --out $(SIM).loop_$(1); \
  echo $$? > $(2).status; } 2>&1 | tee $(2); \
status=$$(cat $(2).status); rm -f $(2).status; \
bench=$(SIM).loop_$(1)/spec/loop/$(1); \
if [ -f $$bench/command.log ]; then echo "== the bench's own output" >> $(2); cat $$bench/command.log >> $(2); fi; \
if [ -f $$bench/lock_transient.png ]; then cp $$bench/lock_transient.png $(3); echo "loop $(1): lock transient in $(3)"; \
else echo "loop $(1): no lock transient was drawn"; status=1; fi; \
rows=$$(sed -n 's/^row \([a-z0-9_]*\), not measured.*/\1/p' $(2) | tr '\n' ' '); \
if [ -n "$$rows" ]; then echo "loop $(1): not measured yet, so failed: $$rows"; fi; \
echo "loop $(1): signoff sim exit $$status" | tee -a $(2)
endef

# the whole transistor loop at tt, from the settling runs' 1 ns phase step for their
# 320 reference cycles: about two CPU hours with one ngspice process, so it is no
# part of CI. The record in doc/runs/ is written whatever signoff sim's status: the
# command, the dates, signoff's rows, every figure the bench printed and the status.
# The run outlasts the loop bench's 90-minute time-out, so it is judged under a
# configuration that only includes signoff/robgear.toml and sets signoff's patience.
FULL_LOOP = $(SIM).full_loop_tt
FULL_LOOP_CONFIG = build/signoff/full_loop.toml
FULL_LOOP_RECORD = doc/runs/full_loop_tt
full-loop: layout
	@mkdir -p doc/runs build/signoff; record=$(FULL_LOOP_RECORD).txt; \
	printf 'include = "signoff/robgear.toml"\npatience = 4\n' > $(FULL_LOOP_CONFIG); \
	{ echo "# generated by make full-loop (Makefile)"; \
	  echo "command: make $@ (ROBGEAR_LOOP_RUNS=full ROBGEAR_PROCESSES=1 $(SIGNOFF) sim $(FULL_LOOP_CONFIG) loop --corner tt --out $(FULL_LOOP)), $$(git describe --always --dirty 2>/dev/null)"; \
	  echo "configuration: $(FULL_LOOP_CONFIG), which holds include = \"signoff/robgear.toml\" and patience = 4"; \
	  echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $$record; \
	{ ROBGEAR_LOOP_RUNS=full ROBGEAR_PROCESSES=1 ROBGEAR_RUN="make $@ of $$(date -u +%Y-%m-%d)" \
	  $(SIGNOFF) sim $(FULL_LOOP_CONFIG) loop --corner tt --out $(FULL_LOOP); \
	  echo $$? > $$record.status; } 2>&1 | tee -a $$record; \
	status=$$(cat $$record.status); rm -f $$record.status; \
	echo "finished: $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $$record; \
	bench=$(FULL_LOOP)/spec/loop/tt; \
	if [ -f $$bench/command.log ]; then echo "== the bench's own output" >> $$record; cat $$bench/command.log >> $$record; \
	else echo "full loop tt: the bench left no command.log" | tee -a $$record; fi; \
	if [ -f $$bench/full_loop.png ]; then cp $$bench/full_loop.png $(FULL_LOOP_RECORD).png; \
	  echo "full loop tt: phase error and VCTRL in $(FULL_LOOP_RECORD).png" | tee -a $$record; \
	else echo "full loop tt: no plot was drawn" | tee -a $$record; status=1; fi; \
	rows=$$(sed -n 's/^row \([a-z0-9_]*\), not measured.*/\1/p' $$record | tr '\n' ' '); \
	if [ -n "$$rows" ]; then echo "full loop tt: rows with no figure from this run: $$rows" | tee -a $$record; fi; \
	echo "full loop tt: signoff sim exit $$status" | tee -a $$record; exit $$status

# the logic through the stock ORFS flow into build/flow/ (flow/run.sh), its
# figures, and the routed layout drawn from the final GDS into doc/. The target
# must stay phony, because flow/ is a folder and make would find it up to date.
FLOW_GDS = build/flow/results/ihp-sg13g2/robgear_logic/base/6_final.gds
flow:
	bash flow/run.sh
	$(PYTHON) flow/figures.py
	$(KLAYOUT) -zz -rd gds=$(FLOW_GDS) -rd png=doc/logic_layout.png -r flow/layout_png.py

# Longer sweeps, outside CI: the short benches at three crossings of the corners, and
# the oscillator and corrector over 30 mismatch samples. Each writes its record to
# doc/runs/, failures too, and exits 1 while any row misses.
crossings: layout
	$(PYTHON) benches/sweep.py crossings --jobs $(JOBS) --record doc/runs/crossings.txt --target "make crossings"

mismatch: layout
	$(PYTHON) benches/sweep.py mismatch --jobs $(JOBS) --record doc/runs/mismatch.txt --target "make mismatch"

clean:
	rm -rf build
