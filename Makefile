SIGNOFF ?= signoff
CONFIG := signoff/ptap.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup loop test pytest signoff pending blocks pdcp sample edges convarray pulses clean

# SET-UP
$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

setup: $(VENV)/ready

# CLOSED LOOP AT TT
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	cat build/signoff/ptap.sim.loop/spec/table.md

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

pending:
	@cat signoff/pending

# BLOCK AND FINDING RUNS, RECORDED OUTSIDE CI
pdcp sample edges convarray: setup
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# pulse survival at the slow corner with 40 and 60% reference duty
pulses: setup
	$(SIGNOFF) sim $(CONFIG) pulses --corner ss

blocks: pdcp sample edges

clean:
	rm -rf build
