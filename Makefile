PYTHON ?= python3
XSCHEM ?= xschem
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SCHEMATIC_DIR ?= xschem
BUILD ?= build
XSCHEMRC := $(abspath xschem/xschemrc)

SCHEMATICS := $(wildcard $(SCHEMATIC_DIR)/*.sch)
NETLISTS := $(patsubst $(SCHEMATIC_DIR)/%.sch,$(BUILD)/%.spice,$(SCHEMATICS))

.PHONY: netlist
.DELETE_ON_ERROR:

netlist: $(NETLISTS)

# One xschem at a time, because every run shares the state folder in HOME.
.NOTPARALLEL: netlist

# xschem can exit 0 with a symbol missing, so check what it wrote.
$(BUILD)/%.spice: $(SCHEMATIC_DIR)/%.sch xschem/xschemrc | $(BUILD) $(HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -n -s -q -x -r --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(BUILD)) --netlist_filename $*.spice $< >$(BUILD)/$*.log 2>&1 \
	  || { cat $(BUILD)/$*.log; exit 1; }
	@grep -q '^\.subckt $*\( \|$$\)' $@ && grep -q '^\.ends' $@ \
	  || { echo "$@: no .subckt $* block"; exit 1; }
	@! grep -n 'IS MISSING\|^\.end$$' $@

$(BUILD) $(HOME)/.xschem:
	mkdir -p $@

# Design checks and sign-off
.PHONY: function test signoff check devices

function: netlist
	signoff sim signoff/morrow_quad.toml function --corner tt

test: netlist
	$(PYTHON) -m pytest -q tests

devices:
	bash tb/devices.sh

# Every configuration in signoff/ but the included limits files, whole
signoff: netlist
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' \
	    || { echo "$$config: not signed off"; exit 1; }; \
	done

check: test signoff
