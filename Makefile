# Arcrest build and check

CELLS := arcrest_core arcrest_amp arcrest_sum arcrest_start arcrest_mux
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout rules plots symbols sim check unit clean crossings injector-ends second-order tempco-settled cosim result-plots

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

# Draw each block from its Magic script, then add the EXTBlock that Magic leaves out of rppd
LAYOUTS := arcrest_core arcrest_amp arcrest_sum arcrest_start arcrest_mux
# Blocks with no rppd, where layout/extblock.py has nothing to add and would stop
PLAIN_LAYOUTS := arcrest_sum
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := $(LAYOUTS:%=build/layout/%.gds)

layout: $(GDS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl layout/channels.tcl layout/extblock.py
	@mkdir -p build/layout
	@echo "drawing $*"
	@rm -f $@
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl \
	  > $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	@[ -s $@ ] || { cat build/layout/$*.log; echo "no GDS in $@"; exit 1; }
	@$(if $(filter $*,$(PLAIN_LAYOUTS)),true,python3 layout/extblock.py $@) || { rm -f $@; exit 1; }

# Measure LU.b and the wide-metal spacing on every drawn block
rules: layout
	python3 layout/check_rules.py $(GDS)

# Draw the block pictures of the datasheet
plots: layout
	@for cell in $(LAYOUTS); do python3 doc/plot_layout.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

# Draw the datasheet's result plots from a sign-off run of signoff/arcrest.toml
SPEC ?= build/signoff/arcrest/spec
RUN ?= signoff run in $(SPEC)

result-plots:
	python3 doc/plot_results.py $(SPEC) --out doc --run "$(RUN)"

# Rewrite the symbols from their port lists
symbols:
	python3 xschem/make_symbols.py

# Typical power-up: VREF, start-up time and supply current, on the drawn blocks
sim: netlists layout
	signoff sim signoff/arcrest.toml power_up --corner tt --samples 0 --at ramp_us=10

# Each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ff_hot_low,ss_cold_high,ss_bcs,ff_wcs
CROSSING_BENCHES := power_up injector detector loop psrr mux
JOBS ?= 4

crossings: netlists layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  echo "== crossings: $$bench"; \
	  signoff sim corners/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	    $$( [ $$bench = power_up ] && echo --at ramp_us=10 ) -j $(JOBS) \
	    --out build/signoff/crossings.$$bench || status=1; \
	done; exit $$status

# Start-up Monte Carlo at both ends of the injector current, outside CI
injector-ends: netlists layout
	signoff sim corners/injector_ends.toml power_up --corner inj_low,inj_high --samples 40 \
	  --at ramp_us=1000 -j $(JOBS) --out build/signoff/injector_ends

# Power-up and enable pulses at tt with second-order integration, outside CI
second-order: netlists layout
	signoff sim signoff/arcrest.toml power_up en_pulse --corner tt --samples 0 \
	  -D maxord=2 -j $(JOBS) --out build/signoff/second_order

# Temperature sweep read once TEST has settled, 5 ms after each power-up, outside CI
tempco-settled: netlists layout
	signoff sim signoff/arcrest.toml tempco --corner tt,slow,fast --samples 0 \
	  --at hold_us=5000 -j $(JOBS) --out build/signoff/tempco_settled

# Compile the controller with its tester sequence for the d_cosim bench
cosim: build/cosim/arcrest_ctrl_cosim.vvp

build/cosim/arcrest_ctrl_cosim.vvp: rtl/arcrest_ctrl.sv tb/ctrl_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ -s arcrest_ctrl_cosim rtl/arcrest_ctrl.sv tb/ctrl_cosim.sv

# Known-answer tests of the bench measurements
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Every check: the measurement and rule tests, the kit rules, the sign-off of each configuration, then the pending list
check: unit netlists rules cosim
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
