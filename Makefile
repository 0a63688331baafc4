# Giltune: 2.4 GHz differential LC VCO hard IP on SKY130.
#   make        the main job: set-up, the coil model, the core's layout and extraction, then every bench
#               at tt (the model and the ctrl's flow among them) with the table of results
#   make test   set-up, the layout, the Python tests, then the whole sign-off runs: the core alone
#               (DRC, LVS, extraction, area) and the VCO (every bench at every corner, extracted core),
#               and a datasheet made from that run (build/datasheet)
# Needs the machine's tools: ngspice, the sky130A kit under PDK_ROOT and the sign-off command `signoff`.

PYTHON ?= python3
CONFIG := signoff/giltune.toml
TT_BENCHES := coil band startup gm swing power pushing peakv bias buffer supply model encycle bandstep ctrl_rtl ctrl_spice ctrl_flow

.PHONY: all deps coil layout layout-png sizing tt test datasheet signoff clean

all: deps coil layout tt

# Set-up: the Python packages that the project imports (requirements.txt).
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# The coil model is generated: coil/fit.py writes ip/coil.spice.
coil: deps
	$(PYTHON) coil/fit.py

# The core's layout: layout/core.py draws build/gds/core.gds (never committed) and writes the series
# resistances that the capacitance-only extraction drops (build/gds/core_wires.spice, committed as
# benches/core_wires.spice, which the benches include; signoff's [[rebuilt]] compares the two). Then
# Magic's extraction through signoff, regrouped into the drawn rows (layout/regroup.py), is the netlist
# that signoff/giltune.toml simulates for the core.
layout: deps
	$(PYTHON) layout/core.py
	signoff extract signoff/core.toml core
	$(PYTHON) layout/regroup.py build/extracted/core.spice ip/core.spice core build/extracted/core.grouped.spice

# The layout's picture for the docs (docs/plots/core_layout.png), from the built GDS.
layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/gds/core.gds docs/plots/core_layout.png

# Sizing tables (design aids, committed with their generators): gm/ID of nfet_01v8 and the varactor's
# C-V at tt, ss_hot and ff_cold (and ss_cold), the bias block's devices and the bank switch.
sizing: deps
	$(PYTHON) sizing/run.py sizing/nfet_gmid.spice tt ss_hot ff_cold
	$(PYTHON) sizing/tables.py
	$(PYTHON) sizing/run.py sizing/varactor_cv.spice tt ss_hot ff_cold ss_cold
	$(PYTHON) sizing/varactor_cv.py
	$(PYTHON) sizing/run.py sizing/bias.spice tt ss_hot ss_cold ff_cold
	$(PYTHON) sizing/logtables.py bias tt ss_hot ss_cold ff_cold
	$(PYTHON) sizing/run.py sizing/bank_switch.spice tt ss_hot ss_cold ff_cold
	$(PYTHON) sizing/logtables.py bank_switch tt ss_hot ss_cold ff_cold

# Every bench at the typical corner, one after the other; the tool prints each figure and row. The
# sign-off tool names the run folder after the benches and shortens a long name, so the table is the
# one that this run wrote (the only spec/table.md under build/signoff newer than the stamp made just
# before it); none, or more than one, stops the job.
tt: deps layout
	@mkdir -p build && touch build/tt.stamp
	signoff sim $(CONFIG) $(TT_BENCHES) --corner tt --samples 0
	@tables=$$(find build/signoff -path '*/giltune.sim.*/spec/table.md' -newer build/tt.stamp); \
	  n=$$(echo "$$tables" | grep -c . || true); \
	  if [ "$$n" != 1 ]; then echo "make tt: $$n tables written by this run ($$tables): expected one"; exit 1; fi; \
	  echo "== the rows at tt ($$tables)"; cat "$$tables"

test: deps layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/core.toml
	signoff run $(CONFIG)
	$(PYTHON) docs/datasheet.py build/signoff/giltune --out build/datasheet

# The datasheet from the last `signoff run signoff/giltune.toml` (build/signoff/giltune): writes
# docs/datasheet.md and docs/plots/datasheet_*.png (committed). `make test` writes its own copy from the
# CI run into build/datasheet, so that a run from which no datasheet can be made fails the tests.
datasheet: deps
	$(PYTHON) docs/datasheet.py build/signoff/giltune

clean:
	rm -rf build sizing/out
