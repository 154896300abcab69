# ametap: the targets the specification names. Every simulation is one ngspice process with one
# thread; CORNER is one of tt, ss, ff (signoff/ametap.limits.toml).
CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: help loop fit model logic layout datasheet test pytest signoff clean

help:
	@echo "make loop CORNER=tt   the closed loop at 500 MHz (settling run + ten transistor reference cycles)"
	@echo "make fit CORNER=ff    the delay-unit, detector and divider benches"
	@echo "make test             pytest, then signoff run on each configuration in signoff/ (what CI runs)"

# The closed loop at the corner, as the loop bench of signoff runs it (benches/loop.py).
loop:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --corner $(CORNER)

# The benches that give the model its parameters: delay unit, detector, divider.
fit:
	$(PYTHON) benches/unit.py --corner $(CORNER)
	$(PYTHON) benches/pd.py --corner $(CORNER)
	$(PYTHON) benches/div8.py --corner $(CORNER)

model logic layout datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2; exit 2

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

# The README's test command: the Python and RTL tests, then the whole sign-off of every configuration.
test: pytest signoff

clean:
	rm -rf build
