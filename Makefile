# Iglisma modulator

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run test deps pytest gds signoff results plots layout-plots dr9 decimator spectrum model-ratios gain-error clean

# Python packages that the measurements import, installed once for each change of the list
DEPS := build/.deps

# convert one period of a -3 dBFS sine on transistors at tt and plot the decoded output
run: gds $(DEPS)
	signoff sim bench/run.toml sine --corner tt --out build/run/sim
	$(PYTHON) -m measure.plot sine build/run/sim/spec/sine/tt --out build/run --close-from 60

# what CI runs
test: deps pytest gds signoff

deps: $(DEPS)

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# draw int1's two cells with the kit's PCells, and extract each with its fingers merged
gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) ip/layout/int1.py
	$(PYTHON_EXE) ip/layout/extract.py build/gds/int1_ota.gds ip/int1.spice build/pex
	$(PYTHON_EXE) ip/layout/extract.py build/gds/int1_sc.gds ip/int1.spice build/pex

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	@for config in $(SIGNED); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

# README's table of results from the last sign-off run
results: $(DEPS)
	$(PYTHON) -m measure.results build/signoff/iglisma/spec/values.csv

# datasheet plots from the last sign-off run's records
plots: $(DEPS)
	$(PYTHON) -m measure.plot sine build/signoff/iglisma/spec/swing/tt --out doc/plots
	$(PYTHON) -m measure.plot ramp build/signoff/iglisma/spec/ramp/tt --out doc/plots
	$(PYTHON) -m measure.plot model build/signoff/iglisma/spec/model/tt --out doc/plots

# pictures of int1's two cells for the README
layout-plots: gds
	$(PYTHON_EXE) ip/layout/plot.py doc/plots build/gds/int1_ota.gds build/gds/int1_sc.gds

# the int1 testbench and OTA1 alone at tighter tolerances, for the DC gain record
dr9:
	mkdir -p build/dr9
	sed 's/reltol=1e-4/reltol=2e-5/' bench/int1.spice > build/dr9/int1-reltol.spice
	signoff sim doc/runs/dr9-reltol.toml int1 --corner tt
	sed 's/reltol=1e-4/reltol=1e-6/' bench/ota1.spice > build/dr9/ota1-reltol.spice
	signoff sim doc/runs/dr9-servo.toml ota1 --corner tt

# 4198 cycles on transistors at tt, int1 extracted, and the SNDR of the last 4096 decisions
spectrum: gds $(DEPS)
	signoff sim doc/runs/spectrum.toml spectrum --corner tt --out build/spectrum

# a DC record at ff_hot and the fit of the first integrator's coefficients to its x1
gain-error: gds $(DEPS)
	signoff sim doc/runs/gain-error.toml coefficients --corner ff_hot --out build/gain-error

# the ideal loop's peak SNDR at the plan's ratios and at the alternatives of the model_sndr attempts
model-ratios: $(DEPS)
	$(PYTHON) -m measure.model ideal --a1 0.333333333 --c2 0.4 --a2 0.266666667
	$(PYTHON) -m measure.model ideal --a1 0.333333333 --c2 0.375 --a2 0.25
	$(PYTHON) -m measure.model ideal --a1 0.307692308 --c2 0.4 --a2 0.266666667

# the decimator's testbenches and its OpenROAD flow, outside signoff
decimator: $(DEPS)
	$(PYTHON) -m measure.decimator bench --work build/decimator/bench
	$(PYTHON) -m measure.decimator flow --work build/decimator/flow

clean:
	rm -rf build
