PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/lpf3.toml
FLOW_HOME ?= /opt/orfs/flow
FLOW_RESULTS := build/flow/results/ihp-sg13g2/tm_seq/base

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists logic layout picture sim test clean rules between crossings curves plots records flow wired top area
.DELETE_ON_ERROR:

all: netlists logic layout sim

# LEAF NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@

clean:
	rm -rf build

# TEST-MODE LOGIC
# The benches simulate the routed netlist of the stock flow, so the flow runs first
logic: build/logic/tm_seq.spice

build/logic/tm_seq.v: $(FLOW_RESULTS)/6_final.odb
	@mkdir -p $(@D)
	openroad -no_init -no_splash -threads 1 -exit flow/netlist.tcl
	@test -s $@

build/logic/tm_seq.spice: build/logic/tm_seq.v
	TMPDIR=/tmp yosys -q -c flow/spice.tcl
	@test -s $@

# LAYOUT
# Magic draws the core from the kit's generators; EXTBlock is added afterwards
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

LAYOUTS := build/layout/ccl3_core.gds build/layout/bias_gen.gds build/layout/test_mux.gds

layout: $(LAYOUTS)

# Each block has its own Magic script
build/layout/%.gds: layout/%.tcl layout/geometry.tcl layout/extblock.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	tclsh layout/extblock.tcl $@
	@test -s $@

# TOP
# The top reads the blocks' GDS and tm_seq's routed GDS; make top reports its DRC and LVS in doc/top.md
TOP_BLOCKS := $(LAYOUTS) $(FLOW_RESULTS)/6_final.gds

top: netlists logic build/layout/ccl_lpf3.gds
	tclsh layout/top.tcl doc/top.md

build/layout/ccl_lpf3.gds: layout/ccl_lpf3.tcl layout/geometry.tcl layout/toplib.tcl $(TOP_BLOCKS)
	@mkdir -p build/layout
	rm -f $@ build/layout/ccl_lpf3.paths
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ccl_lpf3.tcl < /dev/null > build/layout/ccl_lpf3.log 2>&1
	@test -s $@ && test -s build/layout/ccl_lpf3.paths || { tail -5 build/layout/ccl_lpf3.log; exit 1; }

$(FLOW_RESULTS)/6_final.gds: $(FLOW_RESULTS)/6_final.odb

area: build/layout/ccl_lpf3.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/area.tcl < /dev/null | grep '^|'

picture: doc/ccl3_core_layout.png doc/ccl_lpf3_layout.png

doc/ccl3_core_layout.png: build/layout/ccl3_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

doc/ccl_lpf3_layout.png: build/layout/ccl_lpf3.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 800

# TYPICAL-CORNER SIMULATION
# The benches simulate the extracted core, so the layout comes first
sim: netlists logic layout
	signoff sim $(CONFIG) func --corner typical --samples 0

# TESTS AND SIGN-OFF
# Every configuration in signoff/ is run whole; only SIGNOFF PASS is signed off. The top's DRC and LVS
# report to build/top so that CI leaves doc/top.md as make top wrote it.
test: netlists logic layout build/layout/ccl_lpf3.gds
	tclsh tests/run.tcl
	tclsh layout/rules.tcl build/layout/ccl3_core.gds
	tclsh layout/rules.tcl --absent topmetal2 build/layout/test_mux.gds
	tclsh layout/rules.tcl --absent topmetal2 build/layout/bias_gen.gds
	tclsh layout/top.tcl build/top/report.md
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# LAYOUT RULES
# test_mux goes no higher than TopMetal1, so it has no TopMetal2 to check
rules: layout
	tclsh layout/rules.tcl build/layout/ccl3_core.gds
	tclsh layout/rules.tcl --absent topmetal2 build/layout/test_mux.gds
	tclsh layout/rules.tcl --absent topmetal2 build/layout/bias_gen.gds

# STOCK FLOW
# ORFS places and routes tm_seq at its slow and fast corners into build/flow. Any change to the RTL or
# to flow/ starts it again from an empty folder, because ORFS itself does not track its scripts.
flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: rtl/tm_seq.sv $(wildcard flow/*)
	rm -rf build/flow
	@mkdir -p build/flow
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath build/flow) NUM_CORES=2 finish
	@test -s $@

# SWEEPS
# Long runs outside CI; each rewrites its table in doc/
between: netlists logic
	tclsh benches/sweeps/between.tcl

crossings: netlists logic
	tclsh benches/sweeps/crossings.tcl

# The corner with every resistor's measured wire in series, against the extracted core alone
wired: netlists logic layout top
	tclsh benches/sweeps/wired.tcl

# The model fitted at the three corners: its parameter files in model/ and its records in doc/data/
records: netlists logic layout
	tclsh benches/sweeps/records.tcl

# DATASHEET CURVES
# Trim table, magnitude and corner against temperature on the extracted core, into doc/data; plots from them
curves: netlists logic layout
	tclsh benches/sweeps/curves.tcl

plots:
	tclsh doc/plots.tcl
