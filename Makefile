CONFIG := signoff/spreadtrim.toml
SIM := signoff sim $(CONFIG)
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: sim test netlists check-netlists lock routpair-dc refcore-dc disable ota-block comparator-block convergence

# whole oscillator at typical, nominal code
sim:
	$(SIM) osc --corner tt --samples 0 | grep -E '^osc|freq_mhz|idd_ua'

# what CI runs before signoff
test: check-netlists $(VENV)/bin/pytest
	$(PYTHON) -m pytest -q tests

# pytest in a venv of its own, so a new machine with an empty HOME needs nothing installed by hand
$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest==9.0.2

netlists:
	python3 cells/gen_routpair.py

check-netlists:
	python3 cells/gen_routpair.py --check

# copy of the locked limits; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# recorded block runs, written to doc/records by tools/record.sh
routpair-dc:
	tools/record.sh routpair_dc tt ss_cold ff_hot

refcore-dc:
	tools/record.sh refcore_dc tt ss_cold ff_hot

disable:
	tools/record.sh disable tt

ota-block:
	tools/record.sh ota_block tt ss_cold ff_hot

comparator-block:
	tools/record.sh comparator_block tt ss_cold ff_hot

convergence:
	tools/record.sh convergence tt
