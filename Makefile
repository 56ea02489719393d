# kobus data slice: builds, benches and checks

PYTHON ?= python3
CONFIG := signoff/kobus.toml
CORNER ?= tt
STAMP := build/.python-packages

.PHONY: all channel lane lane16 blocks slicer dac logic lint layout extract delay-sweep code-step tb case crossed-corners test pytest signoff install clean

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

# one bench at one corner while designing; the configuration simulates the drawn line's layout
blocks lane lane16 slicer dac: install channel layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the mismatch benches at their rows' sample counts, their ngspice runs taken from the pool of cores, each run
# whatever the one before gave; the rows hold tt, and
# make mismatch CORNER=ss or CORNER=ff runs the same samples at an extreme
.PHONY: mismatch
mismatch: install layout
	@status=0; for bench in delay_mc:8 dac_mc:8 slicer_mc:32 clock_mc:32 tx_mc:8; do \
		signoff sim $(CONFIG) $${bench%%:*} --corner $(CORNER) --samples $${bench##*:} -j 8 \
			--out build/mismatch/$(CORNER)/$${bench%%:*} || status=1; \
	done; exit $$status

logic: install
	signoff sim $(CONFIG) logic --corner tt

# the drawn strobe delay line, build/gds/strobe_delay.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/strobe_delay.py

layout:
	$(KLAYOUT)

# the logic through the stock OpenROAD flow, in build/flow; FLOW_CORES sets its threads and the cores it holds (3 unless given)
.PHONY: flow flow-plot
flow:
	bash flow/run.sh

# doc/plots/logic_placement.png from the last make flow
flow-plot:
	$(PYTHON) flow/plot.py

# doc/datasheet_figures.rst and the datasheet's plots from the whole check in build/signoff
.PHONY: datasheet
datasheet: install
	$(PYTHON) doc/datasheet.py build/signoff --commit $$(git rev-parse --short HEAD)

# the RTL lint
lint:
	verilator --lint-only -Wall --top-module kobus_slice rtl/*.sv

# The check CI runs: the tests beside make signoff, at the pool's top rank, their output printed when they end.
CHECK_LOGS := build/check-logs

test: install channel layout
	@rm -rf $(CHECK_LOGS) && mkdir -p $(CHECK_LOGS)
	@status=0; \
	( KOBUS_RANK=9 $(PYTHON) -m kobus.cores hold 1 $(PYTHON) -m pytest -q tests > $(CHECK_LOGS)/pytest.log 2>&1; \
	  code=$$?; cat $(CHECK_LOGS)/pytest.log; exit $$code ) & tests=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests || { echo "pytest failed"; status=1; }; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# signoff's -j counts the benches it runs at once, and hands the faults' copies a third of it each. Every
# CPU-bound job of a bench takes its cores from the machine's pool (kobus/cores.py), so every run is started
# at once and the pool serves them by rank, the flow and the lanes first.
SIGNOFF_JOBS ?= 48

# The drawn line's check runs first, beside the tests, then the slice's check, whose verdict is the log's
# last line. signoff's own DRC of the line runs its three KLayout decks at once, and its extraction beside
# them, outside the pool, and in the closing check of commit 3b86d0f, run beside the slice's check, they
# overlapped the line's delay benches for about 10 s with every core of the pool held. So the line's check
# holds DRAWN_CORES of the pool for all it runs (all but the tests' core on 8), and its benches take their
# cores from a pool of their own of DRAWN_CORES less the decks' three, so that it never runs more jobs than
# it holds (on a pool of 4 cores or fewer the decks alone are more). Run before the slice's check, its hold
# cannot wait behind the lanes' long runs, as the flow's hold did in the check of commit 78d3097.
DRAWN_CORES ?= 7
signoff:
	@echo "Pending (signoff/pending):"
	@sed -e 's/^/  /' signoff/pending
	@status=0; \
	held=$$($(PYTHON) -c 'from kobus import cores; print(min($(DRAWN_CORES), cores.size()))'); \
	KOBUS_RANK=9 $(PYTHON) -m kobus.cores hold $$held \
	  env KOBUS_CORE_POOL=$$(mktemp -d) KOBUS_CORES=$$(( held > 4 ? held - 3 : 1 )) \
	  signoff run signoff/strobe_delay.toml || { echo "signoff of strobe_delay failed"; status=1; }; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	exit $$status

# the drawn line's netlist with its wiring, build/extracted/strobe_delay.spice
extract: layout
	signoff extract signoff/strobe_delay.toml strobe_delay

# every code of the extracted delay line at one corner, too long for CI
delay-sweep: install extract
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/kobus_bench.py delay-sweep

# the logic bench's characterisations at tt, ss and ff, remade whenever a circuit, a testbench or the
# characterisation changes
case: install extract
	@for corner in tt ss ff; do \
		$(PYTHON) -m model.characterise --case tests/cases/model_$$corner.json --corner $$corner || exit 1; \
	done

# one plain testbench of benches/ at one corner, by hand: make tb TB=tb_slicer_aperture CORNER=ss
tb: install extract
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/kobus_bench.py tb $(TB)

# the extracted delay line stepped across tap changes with the strobe running, outside CI
code-step: install extract
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/kobus_bench.py code-step

# strobe path against the data path at three temperatures at tt, and the drift rate re-centring must follow
.PHONY: strobe-drift
strobe-drift: install extract
	$(PYTHON) benches/strobe_drift.py

# each block's short characterisation at the crossings of supply, temperature and passives
crossed-corners: install
	$(PYTHON) benches/crossed_corners.py

clean:
	rm -rf build
