# kobus data slice: builds, benches and checks

PYTHON ?= python3
CONFIG := signoff/kobus.toml
CORNER ?= tt
STAMP := build/.python-packages

.PHONY: all channel lane blocks logic lint delay-sweep crossed-corners test pytest signoff install clean

all: channel

# Python packages the benches and tests import
install: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

# generated channel ladders
channel: channel/channel_4mm.spice channel/channel_8mm.spice channel/channel_16mm.spice

channel/channel_%mm.spice: channel/generate.py
	$(PYTHON) channel/generate.py

# one bench at one corner while designing
blocks lane: install channel
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic: install
	signoff sim $(CONFIG) logic --corner tt

# the RTL lint
lint:
	verilator --lint-only -Wall --top-module kobus_slice rtl/*.sv

# the check CI runs
test: install channel pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Pending (signoff/pending):"
	@sed -e 's/^/  /' signoff/pending
	signoff run $(CONFIG)

# every code of the delay line at one corner, too long for CI
delay-sweep: install
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/kobus_bench.py delay-sweep

# each block's short characterisation at the crossings of supply, temperature and passives
crossed-corners: install
	$(PYTHON) benches/crossed_corners.py

clean:
	rm -rf build
