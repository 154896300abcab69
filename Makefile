# =============================================================================
# Makefile  ametap targets: loop, fit, model, logic, layout, test
# =============================================================================
CORNER  ?= tt
STEP    ?= phase
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEPS    := build/.python-deps
GDS     := build/gds/ametap_fine.gds
EXTRACT := build/extracted/ametap_fine.spice
RUN_DIR ?= build/signoff
RUNS    ?=

.PHONY: help loop loop-two-run fit model logic flow jitter slave-steps retime-sweep filter ripple-sweep ripple-crossings layout extract datasheet doc-index test pytest signoff clean

help:
	@echo "make loop CORNER=tt        whole analog top on transistors, logic through d_cosim, 500 MHz"
	@echo "make loop-two-run CORNER=tt  the sign-off form: settling run and transistor reference run"
	@echo "make fit CORNER=ff         unit, detector and divider benches; the model's parameters"
	@echo "make model STEP=phase      the edge model against the transistors on a phase step"
	@echo "make logic                 cocotb bench around the model, and the Icarus reset test"
	@echo "make flow                  the control logic through the stock OpenROAD flow, routed, and its figures"
	@echo "make jitter CORNER=tt      the slave path's random-jitter estimate (at tt also its plot)"
	@echo "make slave-steps           the slave's coarse steps from the logic bench, tests/cases/slave_steps.json"
	@echo "make retime-sweep          the logic's slave code steps across a whole period, ss and tt, 400 to 600 MHz"
	@echo "make filter                the supply filter: kit capacitance and leakage, response, drop at ff 600 MHz"
	@echo "make ripple-sweep          slave-path movement against ripple frequency at ss, and its plot"
	@echo "make ripple-crossings      supply_ripple at every crossing of supply, temperature, process and passives, its record"
	@echo "make layout                draw ametap_fine; DRC, LVS, extraction, its row; extracted netlist"
	@echo "make extract               ametap_fine drawn and extracted: the netlist the benches simulate by hand"
	@echo "make datasheet             doc/datasheet.md from the last sign-off run (RUN_DIR, RUNS=\"--run NAME=FOLDER\")"
	@echo "make doc-index             doc/README.md, the index of doc/ and doc/notes/"
	@echo "make test                  pytest, then signoff run on each configuration (what CI runs)"

# ---- python packages --------------------------------------------------------
$(DEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# ---- loop -------------------------------------------------------------------
# The loop, fit and model targets simulate the drawn fine interpolator as extracted (G5).
loop: $(DEPS) $(EXTRACT)
	$(PYTHON) benches/loop_full.py --corner $(CORNER)

loop-two-run: $(DEPS) $(EXTRACT)
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --corner $(CORNER)

# ---- model ------------------------------------------------------------------
fit: $(DEPS) $(EXTRACT)
	$(PYTHON) ametap/fit.py --corner $(CORNER)

model: $(DEPS) $(EXTRACT)
	@test "$(STEP)" = phase || { echo "make model: STEP=$(STEP) is not built; STEP=phase is" >&2; exit 2; }
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --corner $(CORNER)

# ---- logic ------------------------------------------------------------------
logic: $(DEPS)
	$(PYTHON) benches/logic.py

# ---- logic implementation ---------------------------------------------------
flow: $(DEPS)
	$(PYTHON) benches/flow.py

jitter: $(DEPS)
	$(PYTHON) benches/jitter.py --corner $(CORNER) $(if $(filter tt,$(CORNER)),--png doc/plots/phase_noise.png)

# ---- slave code steps -------------------------------------------------------
slave-steps: $(DEPS)
	$(PYTHON) benches/slave_steps.py

retime-sweep: $(DEPS)
	$(PYTHON) benches/retime_sweep.py --corner ss --corner tt --jobs 3 --record doc/records

# ---- supply filter ----------------------------------------------------------
filter: $(DEPS)
	$(PYTHON) benches/filt.py --drop

ripple-sweep: $(DEPS)
	$(PYTHON) benches/ripple_sweep.py --corner ss --png doc/plots/ripple_sweep.png
ripple-crossings: $(DEPS) $(EXTRACT)
	$(PYTHON) benches/ripple_crossings.py --jobs 4 --record

# ---- layout -----------------------------------------------------------------
$(GDS): layout/ametap_fine.py blocks/ametap_fine.sp $(DEPS)
	$(PYTHON) layout/ametap_fine.py --gds $@

layout: $(DEPS)
	$(PYTHON) layout/ametap_fine.py --gds $(GDS) --png doc/plots/layout_fine.png
	$(SIGNOFF) run signoff/ametap_fine.toml
	$(SIGNOFF) extract signoff/ametap_fine.toml ametap_fine

# The drawn leaf's extraction alone, in seconds: what every bench by hand includes (ametap/spice.py).
$(EXTRACT): $(GDS) signoff/ametap_fine.toml
	$(SIGNOFF) extract signoff/ametap_fine.toml ametap_fine

extract: $(EXTRACT)

# ---- datasheet --------------------------------------------------------------
# From the last sign-off run; a configuration that run did not reach comes from another run
# folder of the same commit: RUNS="--run ametap_fine=build/signoff/ametap_fine".
datasheet: $(DEPS)
	$(PYTHON) ametap/datasheet.py $(RUN_DIR) $(RUNS) --out doc/datasheet.md

doc-index:
	$(PYTHON) doc/index.py

# ---- test -------------------------------------------------------------------
# tests that simulate include the extraction, as the committed tables were fitted on it
pytest: $(DEPS) $(EXTRACT)
	$(PYTHON) -m pytest -q tests

# every configuration runs, and a failing one fails the target at the end
signoff: $(DEPS) $(GDS)
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || rc=1; done; exit $$rc

test: pytest signoff

clean:
	rm -rf build
