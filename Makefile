# iris_lna build and checks

PDK_ROOT ?= /opt/pdk
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_LIB := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG := signoff/iris_lna.toml
CORE_CONFIG := signoff/lna_core.toml
BENCH ?= func
CORNER ?= tt

SEQ_RTL := rtl/lna_seq_core.sv rtl/lna_seq.sv
COSIM := build/seq/lna_seq_cosim.vvp

.PHONY: all build flow layout gates tone sim sweeps plots test signoff check clean

all: build

build: $(COSIM) build/seq/lna_seq.vvp build/seq/lna_seq_synth.v layout gates flow

# the sequencer core as ngspice runs it, through d_cosim
$(COSIM): rtl/lna_seq_core.sv benches/cosim/lna_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s lna_seq_cosim -o $@ $^

# the whole sequencer with the kit's clock-gate model
build/seq/lna_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s lna_seq -o $@ \
		$(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v $(SEQ_RTL)

# a synthesis check against the kit's cells
build/seq/lna_seq_synth.v: $(SEQ_RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -p "read_liberty -lib $(SC_LIB); \
		read_slang $(SEQ_RTL) --top lna_seq; synth -top lna_seq -flatten; \
		dfflibmap -liberty $(SC_LIB); abc -liberty $(SC_LIB); opt_clean; \
		stat -liberty $(SC_LIB); check -assert; write_verilog -noattr $@"

# the sequencer through the stock flow, and the routed netlist as kit cells for the pdown bench
FLOW_FINAL := build/flow/results/sky130hd/lna_seq/base

flow: build/flow/lna_seq_routed.spice

$(FLOW_FINAL)/6_final.odb: $(SEQ_RTL) flow/config.mk flow/lna_seq.sdc flow/run.tcl
	tclsh flow/run.tcl

build/flow/lna_seq_routed.spice: $(FLOW_FINAL)/6_final.odb flow/spice.tcl flow/routed_spice.tcl flow/spice_text.tcl
	tclsh flow/spice.tcl $(FLOW_FINAL) $@

# the drawn core, from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl layout/gate.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl > magic.log 2>&1

# Magic's netlist of the core with the RF devices' gate feeds that the layout script describes;
# core_netlist="" has signoff extract give Magic's own rather than this one
GATE_NETLIST := build/gate/lna_core.spice

gates: $(GATE_NETLIST)

$(GATE_NETLIST): build/layout/lna_core.gds layout/gate.tcl circuits/lna_core.spice $(CORE_CONFIG)
	@rm -rf build/gate && mkdir -p build/gate
	signoff extract -D core_netlist= --to build/gate/magic --out build/gate/extract $(CORE_CONFIG) lna_core
	tclsh layout/gate.tcl add build/gate/magic/lna_core.spice build/layout/lna_core.feeds $@

doc/lna_core.png: build/layout/lna_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 900 600

# the whole macro waking up and amplifying a 1 GHz tone at the typical corner
tone: build
	signoff sim $(CONFIG) func --corner tt

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# outside CI: IIP3 over the band and compression on the model at every corner, with transistor
# runs beside them at tt; results in build/sweeps (summary.txt, band.csv, compression.csv, check.csv)
sweeps: build
	tclsh benches/model/sweep.tcl build/sweeps

# the datasheet's curves, from the last make check and make sweeps
plots:
	python3 doc/plots.py build/signoff/iris_lna/spec build/sweeps doc

test:
	tclsh tests/run.tcl

signoff: build
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# what CI runs: everything built, the whole sign-off, the open list, the tests
check: build
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	tclsh tests/run.tcl

clean:
	rm -rf build
