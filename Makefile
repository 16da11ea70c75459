# ==============================================================================
# Makefile    Weilo netlists, logic, tests and sign-off
# ==============================================================================
SHELL     := /bin/bash
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIGNOFF   := signoff/weilo.toml
export PYTHONPATH := $(CURDIR)/python

CELLS     := sample_switch cdac_array gain_switch cdac_driver gain_driver preamp strongarm_latch bias_mirror
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists logic layout extraction stress-save plots logic-sim logic-reset logic-flow dc8 crossings test \
        check clean

all: netlists logic layout extraction stress-save

# ------------------------------------------------------------------------------
# Leaf cells from xschem
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Drawn capacitor array from its placement table
# ------------------------------------------------------------------------------
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cdac_array.gds

build/layout/cdac_array.gds: layout/cdac_array.tcl layout/cdac_array.place
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac_array.tcl < /dev/null > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "no GDS written, see build/layout/magic.log"; exit 1; }

# The top-level benches load both sides with one MIM instance per capacitor
# group and Magic's coupling capacitors, because 625 unit instances a side
# slow every converter transient by about a third.
extraction: build/extracted/cdac_array_reduced.spice

build/extracted/cdac_array_reduced.spice: build/layout/cdac_array.gds build/netlist/cdac_array.spice \
                                          layout/reduce_extraction.py
	signoff extract signoff/cdac_array.toml cdac_array
	$(PYTHON) layout/reduce_extraction.py build/extracted/cdac_array.spice $@

# ------------------------------------------------------------------------------
# SAR logic: Yosys to sky130_fd_sc_hd, then transistor-level SPICE
# ------------------------------------------------------------------------------
logic: build/netlist/sar_logic.spice

build/synth/sar_logic.json: rtl/sar_logic.sv flow/synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -c flow/synth.tcl -l build/synth/yosys.log

build/netlist/sar_logic.spice: build/synth/sar_logic.json python/weilo/gates.py
	@mkdir -p build/netlist
	$(PYTHON) -m weilo.gates build/synth/sar_logic.json $@

logic-sim:
	@mkdir -p build/logic_sim
	iverilog -g2012 -o build/logic_sim/tb rtl/sar_logic.sv tests/tb_sar_logic.sv
	vvp -n build/logic_sim/tb

logic-reset:
	@mkdir -p build/logic_reset
	iverilog -g2012 -o build/logic_reset/tb rtl/sar_logic.sv tests/tb_sar_logic_reset.sv
	vvp -n build/logic_reset/tb

# stock OpenROAD flow under $(FLOW_HOME), work in build/logic_flow
logic-flow:
	flow/logic_flow.sh

# ------------------------------------------------------------------------------
# Save list of the stress bench, from the netlists it simulates
# ------------------------------------------------------------------------------
stress-save: build/stress/stress_save.spice

build/stress/stress_save.spice: benches/stress.sp $(wildcard netlist/*.spice) $(NETLISTS) \
                                build/netlist/sar_logic.spice python/weilo/stress_save.py \
                                python/weilo/post_stress.py
	$(PYTHON) -m weilo.stress_save benches/stress.sp $(NETLISTS) -o $@

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
dc8: all
	signoff sim $(SIGNOFF) dc8 --corner tt_1v80_27c

# The layout picture is made with KLayout's Python, the others from the run
# folders of signoff sim power at tt_1v80_27c and model at ff_1v89_70c, whose
# sixth mismatch sample has the largest DNL before trim of that corner.
POWER_RUN ?= build/signoff/weilo.sim.power/spec/power/tt_1v80_27c
MODEL_RUN ?= build/signoff/weilo.sim.model/spec/model/ff_1v89_70c_sample_6

plots: build/layout/cdac_array.gds
	$(PYTHON_EXE) layout/render_png.py $< doc/cdac_array.png
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --user -q matplotlib
	$(PYTHON) doc/plots.py --power $(POWER_RUN) --model $(MODEL_RUN) doc

# the crossing runs are recorded in doc/design_notes.rst, not run by CI
crossings: all
	signoff run crossings/crossings.toml

test: all
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/cdac_array.toml
	signoff run $(SIGNOFF)
	@echo "Open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
