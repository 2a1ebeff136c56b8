# Iglisma modulator

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run test pytest signoff clean

# convert a -3 dBFS sine on transistors at tt and plot the decoded output
run:
	signoff sim signoff/iglisma.toml swing --corner tt
	$(PYTHON) -m measure.plot build/signoff/iglisma.sim.swing/spec/swing/tt --out build/run

# what CI runs
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(SIGNED); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build
