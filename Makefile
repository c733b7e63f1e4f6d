# Lahtr: supply-droop detector IP on SKY130. `make test` is the project's test command (CI runs it).
PY       := .venv/bin/python
VENV     := .venv/installed
KLAYOUT_PY := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit layout layout-plot signoff pending droop flow flow-plot trimdac-all power-breakdown blocks offset-ranking crossings trimwrite-crossings model-records clean

test: unit layout signoff pending

# The project's own Python environment, pinned; every target that runs Python makes it first.
$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Measurement code: known answers, both orders of every worst, missing and garbled inputs.
unit: $(VENV)
	$(PY) -m pytest -q tests

# The sign-off: every configuration, whole. Only a last line of SIGNOFF PASS is signed off;
# SIGNOFF OPEN means that all that failed stands in signoff/pending.
# Two processes at once: on this machine's eight cores the 240 trim samples took 1939 s of CPU with
# eight at once and 1559 s with four, as the runs contend for memory.
signoff: $(VENV)
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -j 2 $$config; done

# The drawn comparator core (klayout.db): build/layout/core.gds, which signoff/core.toml and
# signoff/lahtr.toml read. Always redrawn, so that a planted layout fault's copy is never stale.
layout:
	$(KLAYOUT_PY) layout/core.py build/layout/core.gds

# doc/core_layout.png, the picture of the drawn core in the design notes.
layout-plot: layout
	$(KLAYOUT_PY) tools/plot_layout.py build/layout/core.gds doc/core_layout.png 600

pending:
	@echo "== signoff/pending: what is not met or not built yet"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# The main job: the droop detected at typical on transistors; prints the flag delay, writes build/droop_tt.png.
droop: $(VENV) layout
	signoff sim signoff/lahtr.toml droop --corner tt
	$(PY) tools/plot_droop.py build/signoff/lahtr.sim.droop/spec/droop/tt build/droop_tt.png

# The trim search logic through the OpenROAD flow (sky130hd): slack at the slow and fast corners and the router's violations.
flow: $(VENV)
	signoff sim signoff/lahtr.toml flow --corner tt

# doc/lahtr_cal_routed.png, the routed trim search logic, from a run of the flow in build/flow.
flow-plot:
	flow/run.sh build/flow
	$(KLAYOUT_PY) tools/plot_layout.py build/flow/results/sky130hd/lahtr_cal/base/6_final.gds doc/lahtr_cal_routed.png 600

# Longer records, outside CI (results recorded in README.md, Results at typical).
trimdac-all: $(VENV) layout
	LAHTR_TRIMDAC_ALL=1 signoff sim signoff/lahtr.toml trimdac --corner tt

power-breakdown: $(VENV)
	$(PY) tools/power_breakdown.py build/power_breakdown

# Offset sigma of each device group, its draws alone on the nominal netlist (48 samples at tt, two processes).
offset-ranking: $(VENV)
	$(PY) tools/offset_ranking.py

# Each block's shortest bench at the fourteen crossings of process, temperature, supply and passives.
crossings: $(VENV) layout
	$(PY) tools/crossings.py

# The trim register written over its opposite state, 48 samples at every process corner, both temperature ends and both supplies.
trimwrite-crossings: $(VENV) layout
	signoff sim signoff/lahtr.toml trimwrite --corner tt,ss,ff,sf,fs --at temp=-20,105 --at vdd=1.71,1.89 --samples 48 --out build/trimwrite_crossings

# The model fitted at each corner (seven model bench runs), then the trim transfer, the threshold against
# supply and temperature and the offset before and after CAL: doc/model_records.md and three PNGs.
model-records: $(VENV) layout
	$(PY) tools/model_records.py

blocks:
	@set -e; for deck in benches/blocks/*.sp; do echo "== $$deck"; ngspice -b $$deck | grep -E '^[a-z_0-9]+ += ' ; done

clean:
	rm -rf build spec

# The trim search logic around the real-number model, and its reset test (Icarus).
.PHONY: logic
logic: $(VENV)
	signoff sim signoff/lahtr.toml logic --corner tt
