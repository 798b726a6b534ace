CONFIG := signoff/spreadtrim.toml
SIM := signoff sim $(CONFIG)
VENV := build/venv
PYTHON := $(VENV)/bin/python

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout plots datasheet-plots sim test netlists check-netlists lock engine-bench engine-reset engine-flow model-check routpair-dc refcore-dc disable clock-edge ota-block comparator-block comparator-offset convergence latch-block mismatch trim-reach crossings sensitivity drift-sweep rampstart-1ms codes drift-sensitivity

# drawn cells into build/gds, from the klayout.db script
layout:
	$(PYTHON_EXE) layout/draw.py

# committed pictures of the drawn cells
plots: layout
	$(PYTHON_EXE) layout/plot.py

# whole oscillator at typical, nominal code
sim: layout
	$(SIM) osc --corner tt --samples 0 | grep -E '^osc|freq_mhz|idd_ua'

# what CI runs before signoff
test: check-netlists $(VENV)/bin/pytest
	$(PYTHON) -m pytest -q tests

# pytest in a venv of its own, so a new machine with an empty HOME needs nothing installed by hand
$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest==9.0.2

# matplotlib for the datasheet plots, pinned, in the same venv
$(VENV)/.matplotlib: $(VENV)/bin/pytest
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib==3.11.2
	touch $@

# datasheet plots into doc/plots from a signoff run's folder, or from several signoff sim folders;
# the temperature plot also draws the drift-sweep records that exist
PLOT_RUN ?= build/signoff/spreadtrim
datasheet-plots: $(VENV)/.matplotlib
	$(PYTHON) tools/plots.py $(PLOT_RUN) --out doc/plots --sweep $(wildcard doc/records/drift_sweep_*.txt)

netlists:
	python3 cells/gen_routpair.py

check-netlists:
	python3 cells/gen_routpair.py --check

# copy of the locked limits; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# calibration engine outside signoff, each in its own folder under build/
engine-bench:
	python3 tools/logicbench.py bench

engine-reset:
	python3 tools/logicbench.py reset

engine-flow:
	python3 flow/engine_flow.py

# the model against the whole oscillator at codes 26 and 90, between the block benches' codes
model-check: layout
	tools/record.sh model_check tt ss_cold ff_hot

# recorded block runs, written to doc/records by tools/record.sh
routpair-dc:
	tools/record.sh routpair_dc tt ss_cold ff_hot

refcore-dc:
	tools/record.sh refcore_dc tt ss_cold ff_hot

disable:
	tools/record.sh disable tt

clock-edge:
	tools/record.sh clock_edge tt ss_cold ff_hot

ota-block:
	tools/record.sh ota_block tt ss_cold ff_hot

comparator-block:
	tools/record.sh -s 20 -r 11 comparator_block tt ss_cold ff_hot

# offset contributors of the comparator: a threshold shift on each device in turn, schematic
comparator-offset:
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) comparator_sens --corner $$corner --schematic -j 1 \
	    --out build/record/comparator_sens/$$corner > /dev/null || exit 1; \
	done
	python3 tools/cmpsens.py --monte-carlo doc/records/comparator_block.txt \
	  build/record/comparator_sens/tt build/record/comparator_sens/ss_cold build/record/comparator_sens/ff_hot \
	  > doc/records/comparator_offset.txt.tmp
	mv doc/records/comparator_offset.txt.tmp doc/records/comparator_offset.txt

convergence:
	tools/record.sh convergence tt

latch-block:
	tools/record.sh latch_block tt ss_cold ff_hot

# mismatch draws other than CI's, whole oscillator from enable, then drift and supply at the
# calibrated code, 10 samples at each corner, the corners side by side with two ngspice runs each
mismatch: layout
	tools/record.sh -n osc_mismatch_tt -s 30 -r 31 osc tt
	tools/record.sh -n osc_mismatch_corners -s 20 -r 31 osc ss_cold ff_hot
	RECORD_JOBS=2 tools/record.sh -p -n drift_mismatch -s 10 -r 31 drift tt ss_cold ff_hot
	RECORD_JOBS=2 tools/record.sh -p -n supply_mismatch -s 10 -r 31 supply tt ss_cold ff_hot

# frequency from -40 to 125 C in 15 to 30 C steps at the code that the drift bench of the CI
# run of e2b0567 held at each corner, one ngspice at a time (about 20 minutes a corner)
SWEEP_TEMPS := -40,-20,0,27,50,75,100,125
drift-sweep: layout
	RECORD_JOBS=1 tools/record.sh -n drift_sweep_tt -a code=51 -a temp=$(SWEEP_TEMPS) drift_sweep tt
	RECORD_JOBS=1 tools/record.sh -n drift_sweep_ss_cold -a code=5 -a temp=$(SWEEP_TEMPS) drift_sweep ss_cold
	RECORD_JOBS=1 tools/record.sh -n drift_sweep_ff_hot -a code=118 -a temp=$(SWEEP_TEMPS) drift_sweep ff_hot

# the whole oscillator from a 1 ms supply ramp with en tied high, at the three corners side by
# side (10 to 17 minutes each, one thread each); CI judges the 200 us ramp
rampstart-1ms: layout
	RECORD_JOBS=1 tools/record.sh -p -c signoff/powerup.toml -n rampstart_1ms -a ramp=1e-3 rampstart tt ss_cold ff_hot

# the code that drift and supply hold (guided_code, the trim search's first judged code, which
# both take from the same guide runs) beside the search's best code, over the recorded draw and
# CI's, the three corners side by side with two ngspice runs each (the recorded draw took 127
# minutes with one run a corner beside other records). The trim row sets 1.8 V and 27 C for its
# nominal run only, so every sample is given them.
CODES_AT := -a vdd=1.8 -a temp=27
codes: layout
	RECORD_JOBS=2 tools/record.sh -p -n codes_recorded -s 10 -r 31 $(CODES_AT) trim tt ss_cold ff_hot
	RECORD_JOBS=2 tools/record.sh -p -n codes_ci -s 10 $(CODES_AT) trim tt ss_cold ff_hot

# codes that the parts need at 1.8 V and 27 C at the stacked process corners
trim-reach: layout
	tools/record.sh -n trim_reach -s 10 -r 31 -a vdd=1.8 -a temp=27 osc ss_cold ff_hot

# each block's shortest bench and the trimmed oscillator at the crossings
CROSSINGS := ss_cold_rclow ff_hot_lowvdd_rchigh sf_cold_lowvdd fs_hot_highvdd
crossings: layout
	# the headroom bench reads device operating points, which the extracted netlist names otherwise;
	# extraction adds only capacitance, so the schematic gives the same DC margins
	tools/record.sh -c benches/crossings.toml -S -a code=52,105,112,120,127 -n crossings_refcore_headroom \
	  refcore_headroom $(CROSSINGS)
	for bench in refcore_dc ota_block comparator_block latch_block timing_match loop; do \
	  tools/record.sh -c benches/crossings.toml -n crossings_$$bench $$bench $(CROSSINGS) || exit 1; \
	done
	# the trim searches are long, so each crossing runs as its own job
	pids=""; for corner in $(CROSSINGS); do \
	  tools/record.sh -c benches/crossings.toml -n crossings_trim_$$corner trim $$corner & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# contribution of each matched group to the frequency spread; the deck alters devices by their
# schematic names, which extraction renames, so it runs on the schematic
sensitivity:
	tools/record.sh -S sensitivity tt ss_cold ff_hot

# contribution of each matched group to the drift: the sensitivity and comparator_sens benches
# at -40, 27 and 125 C at each corner (schematic, three ngspice runs at a time, 10 to 20 minutes
# a corner on a shared machine), weighed by tools/driftsens.py and compared with the recorded
# drift draw
DRIFT_DRAW ?= doc/records/drift_mismatch.txt
DRIFT_RUNS := build/record/drift_contributors
drift-sensitivity:
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) sensitivity --corner $$corner --schematic --at temp=-40,27,125 -j 3 \
	    --out $(DRIFT_RUNS)/sensitivity/$$corner > /dev/null || exit 1; \
	  signoff sim $(CONFIG) comparator_sens --corner $$corner --schematic --at temp=-40,27,125 -j 3 \
	    --out $(DRIFT_RUNS)/comparator_sens/$$corner > /dev/null || exit 1; \
	done
	python3 tools/driftsens.py --draw $(DRIFT_DRAW) \
	  $(foreach corner,tt ss_cold ff_hot,$(corner) $(DRIFT_RUNS)/sensitivity/$(corner) $(DRIFT_RUNS)/comparator_sens/$(corner)) \
	  > doc/records/drift_contributors.txt.tmp
	mv doc/records/drift_contributors.txt.tmp doc/records/drift_contributors.txt
