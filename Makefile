CORNER ?= typical
CONFIG := signoff/aegsampler.toml
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/aegsampler.sim.sim/spec/sim/typical
PAIR := signoff/aegsampler_pair.toml
PAIR_SIM := build/signoff/aegsampler_pair.sim.pair_sim/spec/pair_sim/typical
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: sim pair pair-grid test pytest signoff post trim model corners crossed levels clean second-draw drops wires

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

sim: $(VENV)/.installed layout
	signoff sim $(CONFIG) sim --corner typical
	mkdir -p build/plots
	python3 -m aegsampler.plots held $(SIM)/sim.dat build/plots/held_samples.png

# the interleaved pair's whole circuit at typical, its 128 interleaved samples and their spectrum
pair: $(VENV)/.installed layout
	signoff sim $(PAIR) pair_sim --corner typical
	mkdir -p build/plots
	python3 -m aegsampler.plots pair $(PAIR_SIM)/pair_sim.dat build/plots/pair_samples.png

# the pair's trimmed bench at both supply ends and both temperature ends of the slow and fast
# processes, the codes found at 27 C and 2.5 V held; recorded in doc/pair_grid.md, misses too
pair-grid: $(VENV)/.installed layout
	@signoff sim $(PAIR) pair_trimmed --corner slow,fast --at vdd=2.25,2.75 --at temp=-40,105 \
		--samples 0 --out build/pair_grid > build/pair_grid.log 2>&1; status=$$?; tail -12 build/pair_grid.log; \
	python3 -m aegsampler.results --grid build/pair_grid > doc/pair_grid.md || exit 1; exit $$status

test: pytest signoff

pytest: $(VENV)/.installed
	python3 -m pytest -q -rxX tests

# the three long configurations run side by side, then the blocks' own ones;
# each writes its log apart, printed when its group is done
LONG_CONFIGS := signoff/aegsampler.toml signoff/macro.toml signoff/aegsampler_pair.toml
BLOCK_CONFIGS := $(filter-out $(LONG_CONFIGS),$(CONFIGS))

signoff: $(VENV)/.installed layout
	@mkdir -p build/logs; rm -f build/logs/*.log build/logs/*.rc; status=0; \
	for group in "$(LONG_CONFIGS)" "$(BLOCK_CONFIGS)"; do \
		for config in $$group; do \
			name=$$(basename $$config .toml); \
			( /usr/bin/time -f "$$config: %e s wall, %U s user and %S s system CPU" signoff run $$config \
				> build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
		done; \
		wait; \
		for config in $$group; do \
			name=$$(basename $$config .toml); \
			cat build/logs/$$name.log; \
			[ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || status=1; \
		done; \
	done; \
	logs=$$(ls build/signoff/aegsampler/spec/track/*/*.log build/signoff/aegsampler/spec/tia_loop/*/run.log 2>/dev/null); \
	if [ -z "$$logs" ]; then echo "no track or tia_loop logs to read for transient operating points"; status=1; \
	elif grep -il "transient op" $$logs; then echo "the logs above fell back to a transient operating point"; status=1; \
	else echo "no transient operating point in the track and tia_loop logs"; fi; \
	exit $$status

post: $(VENV)/.installed layout
	signoff run $(CONFIG)
	python3 -m aegsampler.results build/signoff/aegsampler/spec/values.csv --readme README.md
	signoff run signoff/macro.toml
	python3 -m aegsampler.results build/signoff/macro/spec/values.csv --readme README.md --macro
	signoff run $(PAIR)
	python3 -m aegsampler.results build/signoff/aegsampler_pair/spec/values.csv --readme README.md --pair

# supply and ground drops of the drawn straps, from the block currents at the fast corner
drops: $(VENV)/.installed layout
	signoff sim $(CONFIG) supply --corner fast --out build/supply
	python3 -m aegsampler.drops build/layout/aegsampler.straps build/supply/spec/supply/fast/run.log \
		--markdown build/drops.md

# wire capacitance of the drawn top against spice/wire_loads.sp, net by net
wires: $(VENV)/.installed layout
	@for block in tia follower_inverter cclk_bank clock_buffer driver mirror_bank sef; do \
		signoff extract signoff/$$block.toml > /dev/null || exit 1; \
	done
	python3 -m aegsampler.wires build/extracted/aegsampler.spice --leaves build/extracted --markdown build/wires.md

trim: $(VENV)/.installed layout
	signoff sim $(CONFIG) trimmed --corner $(CORNER)

model: $(VENV)/.installed layout
	signoff sim $(CONFIG) model --corner $(CORNER)

corners: $(VENV)/.installed layout
	@for bench in sim track tia_loop stress trimmed; do \
		for corner in typical slow fast; do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done

.PHONY: layout
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

MERGED := driver mirror_bank sef aegsampler
LAYOUT_BLOCKS := $(basename $(notdir $(filter-out layout/shapes.tcl layout/aegsampler.tcl,$(wildcard layout/*.tcl))))

# one magic run a block, then the top, which reads the blocks' GDS; magic exits 0 after a Tcl
# error, so its log is read too. The cells with many MOS fingers are simulated from their
# extraction with the fingers merged; the top's own configuration names that merged file, so it
# is extracted with the name taken away.
layout:
	mkdir -p build/layout
	@for block in $(LAYOUT_BLOCKS) aegsampler; do \
		case $$block in aegsampler) config=signoff/macro.toml; own='-D merged='; made="gds lef";; \
			*) config=signoff/$$block.toml; own=; made=gds;; esac; \
		for kind in gds lef spice; do rm -f build/layout/$$block.$$kind; done; \
		PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl \
			> build/layout/$$block.log 2>&1 || { tail -20 build/layout/$$block.log; echo "layout of $$block failed"; exit 1; }; \
		for kind in $$made; do [ -s build/layout/$$block.$$kind ] || { echo "layout of $$block wrote no $$kind"; exit 1; }; done; \
		if grep -qi 'error' build/layout/$$block.log; then \
			grep -i -m5 'error' build/layout/$$block.log; echo "layout of $$block failed"; exit 1; fi; \
		grep -h 'EXTBlock' build/layout/$$block.log; \
		case " $(MERGED) " in *" $$block "*) \
			if signoff extract $$config $$own > build/layout/$$block.extract.log 2>&1; then \
				python3 -m aegsampler.fingers build/extracted/$$block.spice build/layout/$$block.spice || exit 1; \
			else echo "$$block does not match its schematic, so build/layout/$$block.spice is not written"; fi;; \
		esac; \
	done

CROSSED_BENCHES := aegsampler:tia_loop aegsampler:track aegsampler:stress aegsampler:sim \
	follower_inverter:block_follower_inverter cclk_bank:block_cclk_bank
CROSSINGS := slow_hot:2.25:105 fast_cold:2.75:-40 fast_low_hot:2.25:105 slow_high_cold:2.75:-40 \
	passives_slow:2.5:27 passives_fast:2.5:27

crossed: $(VENV)/.installed layout
	rm -rf build/crossed && mkdir -p build/crossed
	@for pair in $(CROSSED_BENCHES); do \
		config=$${pair%%:*}; bench=$${pair#*:}; \
		echo "$$bench at every crossing"; \
		for crossing in $(CROSSINGS); do \
			name=$${crossing%%:*}; rest=$${crossing#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
			out=build/crossed/$$bench@$$name; \
			( signoff sim crossed/$$config.toml $$bench --corner $$name --at vdd=$$vdd --at temp=$$temp \
				--samples 0 -j 1 --out $$out > $$out.log 2>&1; mv $$out.log $$out/sim.log 2>/dev/null ) & \
		done; \
		wait; \
	done
	python3 -m aegsampler.crossed build/crossed > doc/crossed_corners.md

.PHONY: datasheet

datasheet: $(VENV)/.installed
	python3 -m aegsampler.datasheet build/signoff/aegsampler doc/datasheet.md --macro build/signoff/macro \
		--pair build/signoff/aegsampler_pair

# five more mismatch samples at typical, of another seed, recorded for the datasheet's trim codes
second-draw: $(VENV)/.installed layout
	signoff sim $(CONFIG) trimmed --corner typical --samples 5 --seed 1 --out build/second_draw
	python3 -m aegsampler.datasheet --second-draw build/second_draw doc/second_draw.csv

levels: $(VENV)/.installed layout
	signoff sim crossed/aegsampler.toml levels --corner slow,typical,fast,slow_high_cold --samples 0

clean:
	rm -rf build
