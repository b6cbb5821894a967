# ----------------------------------------------------------------------------
#  Makefile   builds pipscint from source
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES   := pips_reference pips_conveyor pips_gain_mirror pips_ota pips_comparator pips_dac
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
RTL      := rtl/pips_ctrl.sv
COSIM    := rtl/pips_ctrl_cosim.sv

.PHONY: all setup netlists rtl cells layout plots curves test check signoff convert overrange gain-change crossings clean

all: netlists rtl cells layout

# Python packages of the benches' scripts and tests
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib

# ============================================================================
#  Leaf cells from xschem
# ============================================================================

netlists: $(NETLISTS)

# Parallel runs need an undo buffer in memory, or some exit 1 with no netlist.
build/netlist/%.spice: design/%.sch | build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

build/netlist $(HOME)/.xschem:
	mkdir -p $@

# ============================================================================
#  Drawn front end from Magic
# ============================================================================

DRAWN   := pips_conveyor pips_gain_mirror
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGIC   := PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no layout in $@"; exit 1; }

# Plots for the datasheet, from the GDS
plots: doc/pips_conveyor_layout.png doc/pips_gain_mirror_layout.png

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# Curves for the datasheet, from the spec folder of the last signoff run
curves:
	$(PYTHON) doc/plot_curves.py build/signoff/pipscint/spec doc

# ============================================================================
#  Conversion control for d_cosim
# ============================================================================

rtl: build/rtl/pips_ctrl.vvp

build/rtl/pips_ctrl.vvp: $(RTL) $(COSIM)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s pips_ctrl_cosim $(RTL) $(COSIM)

# ============================================================================
#  Conversion control as kit cells
# ============================================================================
# Synthesized at tt by Yosys, with the ports of the d_cosim wrapper. A deck
# includes the subcircuit, and signoff supplies the cells' kit SPICE.

CELL_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

cells: build/cells/pips_ctrl.spice

build/cells/pips_ctrl.spice: $(RTL) flow/cells.tcl flow/cells_spice.py
	mkdir -p build/cells
	CELL_LIB=$(CELL_LIB) CELL_OUT=build/cells/pips_ctrl \
	  yosys -q -l build/cells/pips_ctrl.log -c flow/cells.tcl
	$(PYTHON) flow/cells_spice.py build/cells/pips_ctrl.json $(CELL_SPICE) pips_ctrl > $@.tmp
	mv $@.tmp $@

# ============================================================================
#  Checks
# ============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: setup all
	$(PYTHON) -m pytest -q tests

# Only SIGNOFF PASS signs off; OPEN exits 0 with every failure on the pending list.
signoff: setup all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "---- signoff/pending"; grep -v '^#' signoff/pending; exit $$status

check: test signoff

convert: setup all
	signoff sim signoff/pipscint.toml convert --corner tt

# ============================================================================
#  Runs outside CI, recorded in doc/out_of_ci.rst
# ============================================================================

CORNER ?= tt

overrange: setup all
	signoff sim signoff/pipscint.toml overrange --corner $(CORNER)

gain-change: setup all
	signoff sim signoff/pipscint.toml gain_change --corner $(CORNER)

# Each block's shortest bench at the corners that cross supply, temperature
# and passives against the transistors
CROSSINGS := ss_cold ff_hot_1v7 ff_passives_high ss_passives_low

crossings: setup all
	@status=0; for corner in $(CROSSINGS); do \
	  for bench in ref_start gain_codes fe_gain ota_loop adc_static; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner || status=1; done; \
	  for bench in conv_zin conv_loop; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --at cdet=10p,50p || status=1; done; \
	done; exit $$status

clean:
	rm -rf build spec
