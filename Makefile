CORNER ?= typical
CONFIG := signoff/aegsampler.toml
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/aegsampler.sim.sim/spec/sim/typical
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim test pytest signoff trim corners clean

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

sim: $(VENV)/.installed
	signoff sim $(CONFIG) sim --corner typical
	python3 -m aegsampler.plots held $(SIM)/sim.dat doc/plots/held_samples.png

test: pytest signoff

pytest: $(VENV)/.installed
	python3 -m pytest -q -rxX tests

signoff: $(VENV)/.installed
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

trim: $(VENV)/.installed
	signoff sim $(CONFIG) trimmed --corner $(CORNER)

corners: $(VENV)/.installed
	@for bench in sim track tia_loop stress trimmed; do \
		for corner in typical slow fast; do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done

.PHONY: layout
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/layout
	PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@grep -h 'EXTBlock' build/layout/magic.log

clean:
	rm -rf build
