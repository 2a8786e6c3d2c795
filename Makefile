# ---------------------------------------------------------------------------
# Makefile   build, tests and runs of the Lovtwin read path
# ---------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
STDCELL  := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export PDK_ROOT PDK

BUILD   := build
NETLIST := $(BUILD)/netlist
CONFIG  := signoff/lovtwin.toml

XSCHEM_CELLS := row_decoder col_mux
CTRL_PORTS   := VDD VSS CLK RST_N REQ ADDR RA WLEN SEL0 SEL1 EQ_N SAE OLE VALID READY

.PHONY: all osdi netlists layout floorplan flow test logic read model signoff crossings mismatch noise supply clean

all: osdi netlists spice/array.spice spice/array_channel0.spice layout spice/wires.spice

# Cell model
osdi: $(BUILD)/rram.osdi

$(BUILD)/rram.osdi: veriloga/rram.va | $(BUILD)
	openvaf $< -o $@

# Array, generated and committed
spice/array.spice: scripts/gen_array.py
	$(PYTHON) $< > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# Channel 0's bit lines alone, for the channel-level read bench
spice/array_channel0.spice: scripts/gen_array.py spice/bitcell.spice
	$(PYTHON) $< --channel 0 > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# xschem netlists
netlists: $(XSCHEM_CELLS:%=$(NETLIST)/%.spice) $(NETLIST)/read_ctrl.spice

$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch) scripts/xschem_subckt.py | $(NETLIST)
	mkdir -p $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/$(NETLIST) -N $*.spice $*.sch
	$(PYTHON) scripts/xschem_subckt.py $* $@ || { rm -f $@; exit 1; }

# Sense channel layout, Magic Tcl with the kit's device generators
MAGICRC      := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_LEAVES := clamp preamp sense_latch

layout: $(LAYOUT_LEAVES:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/sense_channel.gds

$(BUILD)/layout/sense_channel.gds: $(LAYOUT_LEAVES:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl | $(BUILD)/layout
	rm -f $(BUILD)/layout/$*.mag $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	test -s $@

# Top-level wires from the macro floorplan, generated and committed
# The controller's die comes from the flow's final DEF.
FLOW_DEF := $(BUILD)/flow/results/$(PDK)/read_ctrl/base/6_final.def
FLOORPLAN_INPUTS := scripts/floorplan.py scripts/gen_array.py \
    spice/clamp.spice spice/preamp.spice spice/sense_latch.spice spice/bias.spice \
    $(NETLIST)/col_mux.spice $(NETLIST)/row_decoder.spice \
    $(LAYOUT_LEAVES:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/sense_channel.gds $(FLOW_DEF)

spice/wires.spice: $(FLOORPLAN_INPUTS)
	$(PYTHON) scripts/floorplan.py > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# Floorplan picture and tables, matplotlib from PyPI
floorplan: $(FLOORPLAN_INPUTS)
	$(PYTHON) scripts/floorplan.py --plot doc/plots/floorplan.png --tables

# Controller, as the stock OpenROAD flow routes it
# The benches simulate the flow's final netlist, clock tree and port buffers
# included. Fillers and decaps hold no logic and are left out.
CTRL_SOURCES := rtl/clock_gate.sv rtl/read_ctrl.sv
FLOW_FINAL   := $(BUILD)/flow/results/$(PDK)/read_ctrl/base/6_final.v

flow: $(FLOW_FINAL)

$(FLOW_DEF): $(FLOW_FINAL)

$(FLOW_FINAL): $(CTRL_SOURCES) flow/config.mk flow/io.tcl flow/post_cts.tcl flow/read_ctrl.sdc flow/run.sh flow/report.tcl scripts/flow_figures.py
	flow/run.sh $(BUILD)/flow

$(BUILD)/read_ctrl.json: $(FLOW_FINAL) scripts/final_netlist.tcl | $(BUILD)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) NETLIST=$< TOP=read_ctrl JSON=$@.tmp \
	    yosys -q -l $(BUILD)/final_netlist.log -c scripts/final_netlist.tcl || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

$(NETLIST)/read_ctrl.spice: $(BUILD)/read_ctrl.json scripts/netlist2spice.py | $(NETLIST)
	$(PYTHON) scripts/netlist2spice.py --top read_ctrl --cells $(STDCELL)/spice/sg13g2_stdcell.spice \
	    --ports "$(CTRL_PORTS)" --leave-out "sg13g2_fill_* sg13g2_decap_*" $< > $@.tmp && mv $@.tmp $@

$(BUILD) $(NETLIST) $(BUILD)/layout:
	mkdir -p $@

# Tests and runs
MODEL_SOURCES := model/lovtwin_model.sv $(CTRL_SOURCES)

test: all
	verilator --lint-only -Wall $(CTRL_SOURCES)
	iverilog -g2012 -o $(BUILD)/read_ctrl.vvp $(CTRL_SOURCES)
	verilator --lint-only --timing --top-module read_tb $(MODEL_SOURCES) tests/logic/read_tb.sv
	iverilog -g2012 -s read_tb -o $(BUILD)/read_tb.vvp $(MODEL_SOURCES) tests/logic/read_tb.sv
	iverilog -g2012 -s reset_tb -o $(BUILD)/reset_tb.vvp $(MODEL_SOURCES) tests/logic/reset_tb.sv
	verilator --lint-only -Wall --timing $(MODEL_SOURCES)
	verilator --lint-only -Wall --timing --top-module lovtwin_model_tb model/lovtwin_model_tb.sv $(MODEL_SOURCES)
	iverilog -g2012 -o $(BUILD)/lovtwin_model.vvp model/lovtwin_model_tb.sv $(MODEL_SOURCES)
	$(PYTHON) -m pytest -q tests

# Controller benches, Verilator and Icarus
logic:
	tests/logic/run.sh

read: all
	signoff sim $(CONFIG) path --corner tt --samples 0 -j 1

# Model from its block decks at typical
model: all
	signoff sim $(CONFIG) model --corner tt

signoff: all
	signoff run $(CONFIG)

# Outside CI: block benches at the crossings, written to doc/crossings.rst
JOBS ?= 4
crossings: all
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# Outside CI: longer mismatch runs under another seed, the offset at tt
# and at both extreme corners
MISMATCH_SEED ?= 7
MISMATCH_OFFSET := tt:200 ss_cold:40 ff_hot:40
mismatch: all
	mkdir -p $(BUILD)/mismatch
	status=0; \
	for run in $(MISMATCH_OFFSET); do \
	    corner=$${run%%:*}; samples=$${run##*:}; \
	    signoff sim $(CONFIG) offset --corner $$corner --samples $$samples --seed $(MISMATCH_SEED) -j $(JOBS) \
	        --out $(BUILD)/mismatch/offset_$$corner > $(BUILD)/mismatch/offset_$$corner.log 2>&1 || status=1; \
	done; \
	for corner in tt ss_cold; do \
	    signoff sim $(CONFIG) path --corner $$corner --samples 30 --seed $(MISMATCH_SEED) -j $(JOBS) \
	        --out $(BUILD)/mismatch/path_$$corner > $(BUILD)/mismatch/path_$$corner.log 2>&1 || status=1; \
	done; \
	tail -n 4 $(BUILD)/mismatch/offset_*.log $(BUILD)/mismatch/path_*.log; exit $$status

# Outside CI: supply current at tt by part, the path bench with a supply
# for each block and the channel on its schematic with its leaves extracted
supply: all
	$(PYTHON) scripts/supply_parts.py --out $(BUILD)/supply
	status=0; signoff sim $(BUILD)/supply/supply.toml parts --corner tt --samples 0 -j 1 \
	    --out $(BUILD)/supply/run > $(BUILD)/supply/parts.log 2>&1 || status=1; \
	cat $(BUILD)/supply/parts.log; exit $$status

# Outside CI: channel noise estimate at typical, from .noise
noise: osdi netlists
	mkdir -p $(BUILD)/noise
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(BUILD)/noise/
	echo "osdi '$(CURDIR)/$(BUILD)/rram.osdi'" >> $(BUILD)/noise/.spiceinit
	cd $(BUILD)/noise && ngspice -b $(CURDIR)/bench/noise.sp > noise.log 2>&1 || { cat noise.log; exit 1; }
	grep -E "^(zt_kohm|f3db_hz|in_1meg_pa|in_100meg_pa|vout_rms_mv|in_rms_na) =" $(BUILD)/noise/noise.log | tee $(BUILD)/noise/figures.txt
	test $$(wc -l < $(BUILD)/noise/figures.txt) -eq 6

clean:
	rm -rf $(BUILD)
