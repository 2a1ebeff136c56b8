# Iglisma modulator

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run test pytest signoff results plots dr9 clean

# convert a -3 dBFS sine on transistors at tt and plot the decoded output
run:
	signoff sim signoff/iglisma.toml swing --corner tt
	$(PYTHON) -m measure.plot sine build/signoff/iglisma.sim.swing/spec/swing/tt --out build/run

# what CI runs
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(SIGNED); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

# README's table of results from the last sign-off run
results:
	$(PYTHON) -m measure.results build/signoff/iglisma/spec/values.csv

# datasheet plots from the last sign-off run's records
plots:
	$(PYTHON) -m measure.plot sine build/signoff/iglisma/spec/swing/tt --out doc/plots
	$(PYTHON) -m measure.plot ramp build/signoff/iglisma/spec/ramp/tt --out doc/plots

# the int1 testbench at a tighter tolerance, for the DC gain record
dr9:
	mkdir -p build/dr9
	sed 's/reltol=1e-4/reltol=2e-5/' bench/int1.spice > build/dr9/int1-reltol.spice
	signoff sim doc/runs/dr9-reltol.toml int1 --corner tt

clean:
	rm -rf build
