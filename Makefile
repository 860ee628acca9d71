PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlist layout rtl cosim typical corners convergence full crossed test check clean

all: typical

build: netlist rtl cosim layout

netlist: $(NETLISTS)

# xschem runs that start together need a .xschem folder and memory undo
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(@D) $*.sch >/dev/null
	@test -s $@

# the drawn front-end core, always redrawn from an empty folder
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf $(BUILD)/layout
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/frontend.tcl </dev/null >$(BUILD)/layout/magic.log 2>&1
	@test -s $(BUILD)/layout/frontend.gds || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

rtl: $(BUILD)/rtl/sequencer.spice

$(BUILD)/rtl/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.ys scripts/synth_sequencer.sh scripts/verilog_to_spice.py
	bash scripts/synth_sequencer.sh

# the long benches co-simulate the synthesized netlist, which the same recipe writes as sequencer.v
cosim: $(BUILD)/rtl/sequencer_cosim.vvp

$(BUILD)/rtl/sequencer_cosim.vvp: $(BUILD)/rtl/sequencer.spice scripts/sequencer_cosim.v scripts/compile_sequencer_cosim.sh
	bash scripts/compile_sequencer_cosim.sh

# the mixed-level channel runs the sequencer, detectors and DAC logic in one Icarus image
cosim: $(BUILD)/rtl/logic_cosim.vvp

$(BUILD)/rtl/logic_cosim.vvp: $(BUILD)/rtl/sequencer.spice $(BUILD)/verilog/detector.v $(BUILD)/verilog/dac_logic.v \
  scripts/logic_cosim.v scripts/compile_logic_cosim.sh
	bash scripts/compile_logic_cosim.sh

# gate-level Verilog of the logic leaves. xschem's capa.sym carries verilog_ignore, so the wire-load
# capacitors drop out of the Verilog and stay in the SPICE netlist.
$(BUILD)/verilog/%.v: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	cd xschem && xschem -w -x -q --netlist --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o ../$(@D) $*.sch >/dev/null
	@test -s $@

# the channel testbench's five mixed-level levels at typical, with their codes and figures
typical: build
	WINTONE_LEVELS=all WINTONE_MIXED_ONLY=1 signoff sim signoff/wintone.toml channel --corner tt --out build/typical

# the five mixed-level levels at every corner, of which CI runs the set fixed in signoff/wintone.toml
corners: build
	WINTONE_LEVELS=all WINTONE_MIXED_ONLY=1 signoff sim signoff/wintone.toml channel --corner tt,ss_cold,ff_hot --out build/corners

# the +90 and -90 mV mixed-level levels at their trtol and at a quarter of it, at tt and ff_hot
convergence: build
	WINTONE_CONVERGENCE=1 signoff sim signoff/wintone.toml channel --corner tt,ff_hot --out build/convergence

# the five levels on the full-transistor and the mixed-level netlists, compared code by code
CORNER ?= tt
full: build
	WINTONE_FULL=1 signoff sim signoff/wintone.toml channel --corner $(CORNER) --out build/full

# each block's shortest bench at the crossings of benches/crossed.toml, by hand (doc/corners.rst).
# The model bench starts two ngspice runs of its own, so it runs one corner at a time.
CROSSED := ss_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_rc_low,ff_hot_rc_high
CROSSED_SIM := signoff sim benches/crossed.toml
CROSSED_FLAGS := --schematic --samples 0

crossed: build
	@status=0; \
	$(CROSSED_SIM) reference noise supply gate_reset logic sequencer_cycles --corner $(CROSSED) $(CROSSED_FLAGS) -j 2 --out build/crossed/short || status=1; \
	$(CROSSED_SIM) model --corner $(CROSSED) $(CROSSED_FLAGS) -j 1 --out build/crossed/model || status=1; \
	$(CROSSED_SIM) sleep --corner $(CROSSED) $(CROSSED_FLAGS) -j 2 --out build/crossed/sleep || status=1; \
	$(CROSSED_SIM) pfd --corner $(CROSSED) $(CROSSED_FLAGS) -j 2 --out build/crossed/pfd || status=1; \
	exit $$status

test: build
	PYTHONPATH=python python3 -m pytest -q tests

# the configurations run side by side, each into its own log, printed when both are done
check: test
	@mkdir -p $(BUILD)/check; pids=""; \
	for config in $(SIGNOFF_RUNS); do \
	  signoff run $$config > $(BUILD)/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_RUNS); do cat $(BUILD)/check/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending || true; exit $$status

clean:
	rm -rf $(BUILD)
