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

.PHONY: all build layout demo sim test signoff check clean

all: build

build: $(COSIM) build/seq/lna_seq.vvp build/seq/lna_seq_synth.v layout

# the sequencer core as ngspice runs it, through d_cosim
$(COSIM): rtl/lna_seq_core.sv benches/cosim/lna_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s lna_seq_cosim -o $@ $^

# the whole sequencer with the kit's clock-gate model
build/seq/lna_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s lna_seq -o $@ \
		$(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v $(SEQ_RTL)

# a synthesis check against the kit's cells; the flow comes later
build/seq/lna_seq_synth.v: $(SEQ_RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -p "read_liberty -lib $(SC_LIB); \
		read_slang $(SEQ_RTL) --top lna_seq; synth -top lna_seq -flatten; \
		dfflibmap -liberty $(SC_LIB); abc -liberty $(SC_LIB); opt_clean; \
		stat -liberty $(SC_LIB); check -assert; write_verilog -noattr $@"

# the drawn core, from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl > magic.log 2>&1

doc/lna_core.png: build/layout/lna_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 900 600

# the whole macro waking up and amplifying a 1 GHz tone at the typical corner
demo: build
	signoff sim $(CONFIG) func --corner tt

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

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
