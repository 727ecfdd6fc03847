XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := rectifier limiter bias regulator powergood
BUILT := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(BUILT:xschem/%.sch=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test check clean
all: netlists

netlists: $(NETLISTS)

# xschem sometimes exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

test:
	/usr/bin/python3 -m unittest discover -s tests -t .

# sign-off of every configuration, then the open items
check: netlists test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
