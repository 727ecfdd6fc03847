PYTHON ?= /usr/bin/python3
VENV := build/venv
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := rectifier limiter bias regulator powergood
BUILT := $(wildcard $(CELLS:%=cells/%.sch))
NETLISTS := $(BUILT:cells/%.sch=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlist layout plot unit run test results crossings clean
all: netlist

# Python packages, taken from the system where it has them
deps: $(VENV)/done
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# xschem sometimes exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# rectifier layout: Magic draws it, then the rhigh layers that Magic leaves out are added
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
layout: build/layout/rectifier.gds
build/layout/rectifier.gds: layout/rectifier.tcl layout/fix_rhigh.py
	@mkdir -p build/layout
	@rm -f build/layout/rectifier_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rectifier.tcl < /dev/null > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@! grep -q '^Error' build/layout/magic.log || { grep '^Error' build/layout/magic.log; exit 1; }
	@test -s build/layout/rectifier_magic.gds || { echo "Magic wrote no GDS"; tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_KLAYOUT) layout/fix_rhigh.py build/layout/rectifier_magic.gds $@

# picture of the layout for the README (committed)
plot: build/layout/rectifier.gds
	$(PYTHON_KLAYOUT) layout/plot.py build/layout/rectifier.gds doc/rectifier_layout.png

unit: deps
	$(VENV)/bin/python -m unittest discover -s tests -t .

# whole front end from the coil at typical
run: deps netlist
	signoff sim signoff/guevolt.toml operation --corner typical

# the CI check: own tests, then every configuration's sign-off side by side,
# since the rectifier's drawn checks fill the cores that the long whole-chain
# runs leave idle
test: unit netlist layout
	@mkdir -p build
	@started=$$(date +%s); \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status ) & \
	done; \
	wait; \
	times > build/signoff.times; \
	failed=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/$$name.signoff.log; \
	    [ "$$(cat build/$$name.signoff.status)" = 0 ] || failed=1; \
	done; \
	echo "sign-off wall time: $$(( $$(date +%s) - started )) s"; \
	awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($$i, part, "m"); total += part[1] * 60 + part[2] } } \
	    END { printf "sign-off CPU time, every tool that it ran summed: %.0f s (%.2f h)\n", total, total / 3600 }' build/signoff.times; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$failed

# results table of the README, from the last signoff run of guevolt
results:
	$(PYTHON) doc/results.py build/signoff/guevolt/spec/values.csv signoff/guevolt.toml

# each block's shortest bench at the corners that CI leaves out, four at a time
CROSSINGS := slow_hot fast_cold slow_cold_fast_passives fast_hot_slow_passives
CROSSING_BENCHES := rectifier harvester limiter bias regulator detector
crossings: netlist
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 || echo FAILED $$bench $$corner"; \
	done; done | xargs -P 4 -I{} sh -c '{}'
	@cat build/crossings/*.log | grep -v '^Not a sign-off'

clean:
	rm -rf build
