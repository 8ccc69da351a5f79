# datum-inject build

PYTHON ?= python3
XSCHEM ?= xschem
IVERILOG ?= iverilog
BUILD := build
CONFIG := signoff/datum_inject.toml
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl test test-python test-rtl logic-bench loop-tt signoff check clean

all: netlists rtl

netlists: $(NETLISTS)

# undo_type memory keeps simultaneous xschem runs from colliding on the undo folder
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

rtl: $(BUILD)/rtl/datum_inject_logic.vvp

$(BUILD)/rtl/datum_inject_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s datum_inject_logic -o $@ $(RTL)

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: $(RTL) $(wildcard tests/rtl/*.sv)
	@mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -s tb_logic -o $(BUILD)/rtl/tb_logic.vvp $(RTL) tests/rtl/tb_logic.sv
	cd $(BUILD)/rtl && vvp -n tb_logic.vvp

logic-bench: $(RTL) bench/logic_bench.sv bench/logic.py
	$(PYTHON) bench/logic.py

loop-tt: all
	signoff sim $(CONFIG) loop --corner tt

signoff: all
	signoff run $(CONFIG)

check: all test
	@echo "== open items (signoff/pending)"; cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
