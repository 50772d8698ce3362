# Arcrest build and check

CELLS := arcrest_core arcrest_amp arcrest_sum arcrest_start arcrest_mux
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists symbols sim check unit clean

all: netlists

# Netlist each leaf schematic as a real subcircuit
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist "$(HOME)/.xschem"
	@echo "netlisting $*"
	@cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o ../build/netlist -N $*.spice $*.sch > ../build/netlist/$*.log 2>&1 \
	  || { cat ../build/netlist/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# Rewrite the symbols from their port lists
symbols:
	python3 xschem/make_symbols.py

# Typical power-up: VREF, start-up time and supply current
sim: netlists
	signoff sim signoff/arcrest.toml power_up --corner tt --samples 0 --at ramp_us=10

# Known-answer tests of the bench measurements
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Every check: the measurement tests, the sign-off of each configuration, then the pending list
check: unit netlists
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
