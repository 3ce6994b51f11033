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

# Verilog-A model of the macro
OPENVAF ?= openvaf

.PHONY: model

model: $(BUILD)/morrow_quad.osdi

$(BUILD)/morrow_quad.osdi: model/morrow_quad.va | $(BUILD)
	$(OPENVAF) $< -o $@

# Python packages that the code imports
.PHONY: requirements

requirements:
	$(PYTHON) -m pip install -q -r requirements.txt

# Design checks and sign-off
.PHONY: function test signoff check devices

function: requirements netlist layout
	signoff sim signoff/morrow_quad.toml function --corner tt

test: requirements netlist model
	$(PYTHON) -m pytest -q tests

devices:
	bash tb/devices.sh

# Every configuration in signoff/ but the included limits files, whole
signoff: netlist layout model
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' \
	    || { echo "$$config: not signed off"; exit 1; }; \
	done

check: test signoff

# Drawn blocks, one Magic script each
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(LAYOUT_SCRIPTS))

.PHONY: layout layout_pictures

layout: $(LAYOUTS)

# Magic exits 0 after an error in the script, so check that the GDS was written.
$(BUILD)/layout/%.gds: layout/%.tcl | $(BUILD)/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(BUILD)/layout/$*.log 2>&1 \
	  || { cat $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { cat $(BUILD)/layout/$*.log; echo "$@: not written"; exit 1; }

$(BUILD)/layout:
	mkdir -p $@

layout_pictures: $(patsubst layout/%.tcl,doc/%_layout.png,$(LAYOUT_SCRIPTS))

doc/%_layout.png: $(BUILD)/layout/%.gds
	$(PYTHON) doc/plot_layout.py $< $@

# Crossings of the specification's ranges, outside CI: each bench once at each crossing, plus the
# slow corner, which is the slow and cold crossing, with the reference at each end of its spread.
# Results go to build/crossings/results.txt.
JOBS ?= $(shell nproc)
CROSSINGS := slow fast_hot_low ss_bcs ff_wcs fs sf
CROSSING_REFERENCES := 9e-6 11e-6
CROSSING_BENCHES := trim function gain thd wake stability powerdown dc_align model wake_peak sleep_iin

# The drawn blocks' own decks have a bias of their own, so they run once at each crossing.
CROSSING_BLOCKS := ccii_do_iz trim_bank_ratio quad_cap_c

.PHONY: crossings cascode

# Headroom record on the schematic: Vds above Vdsat of every cascode, every device under one, the
# tails and the VCM follower, in DC and at the signal's peaks. Each corner runs at the code that the
# trim search chose there on the extracted core (make crossings). Every figure goes to build/cascode/CORNER.txt, the worst of each group is
# printed.
CASCODE_CODES := tt:16 fast:26 slow:7 fast_hot_low:26 ss_bcs:27 ff_wcs:8 fs:16 sf:16

cascode: netlist
	@rm -rf $(BUILD)/cascode && mkdir -p $(BUILD)/cascode
	@for entry in $(CASCODE_CODES); do \
	  corner=$${entry%%:*}; code=$${entry##*:}; \
	  signoff sim crossings/morrow_quad.toml cascode --schematic --corner $$corner --samples 0 -j 1 \
	    --at trim_code=$$code --out $(BUILD)/cascode/$$corner >$(BUILD)/cascode/$$corner.log 2>&1 \
	    || { cat $(BUILD)/cascode/$$corner.log; exit 1; }; \
	  grep -h '^[a-z0-9_]* = ' $(BUILD)/cascode/$$corner/spec/cascode/*/run.log >$(BUILD)/cascode/$$corner.txt; \
	  grep -q '^vcm_supply_slope = ' $(BUILD)/cascode/$$corner.txt \
	    || { echo "$$corner: no figures"; exit 1; }; \
	  echo "$$corner (code $$code)"; grep '^worst_\|^vcm_' $(BUILD)/cascode/$$corner.txt; \
	done

crossings: netlist layout model
	@rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	@for corner in $(CROSSINGS); do \
	  for iref in $(CROSSING_REFERENCES); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner $$iref"; done; done; \
	  for bench in $(CROSSING_BLOCKS); do echo "$$bench $$corner corner"; done; done \
	  | xargs -P $(JOBS) -n 3 sh -c 'at=$$([ $$2 = corner ] || echo --at iref=$$2); \
	      signoff sim crossings/morrow_quad.toml $$0 --corner $$1 $$at --samples 0 -j 1 --out $(BUILD)/crossings/$$0.$$1.$$2 \
	      >$(BUILD)/crossings/$$0.$$1.$$2.log 2>&1; echo "exit $$? $$0 $$1 iref=$$2" >>$(BUILD)/crossings/$$0.$$1.$$2.log'
	@cat $(BUILD)/crossings/*.log >$(BUILD)/crossings/results.txt
	@cat $(BUILD)/crossings/results.txt

# Trim over mismatch, outside CI: the trim bench on 100 fixed-seed samples at the slow and the fast
# corner, one run folder each, collected into build/mismatch/results.txt
MISMATCH_CORNERS := slow fast
MISMATCH_SAMPLES := 100

.PHONY: mismatch

# The corners run side by side, each on half the cores.
mismatch: netlist layout
	@rm -rf $(BUILD)/mismatch && mkdir -p $(BUILD)/mismatch
	@for corner in $(MISMATCH_CORNERS); do \
	  signoff sim signoff/morrow_quad.toml trim --corner $$corner --samples $(MISMATCH_SAMPLES) \
	    -j $$(( ($(JOBS) + 1) / 2 )) --out $(BUILD)/mismatch/$$corner >$(BUILD)/mismatch/$$corner.log 2>&1 & \
	done; failed=0; for job in $$(jobs -p); do wait $$job || failed=1; done; \
	for corner in $(MISMATCH_CORNERS); do tail -n 3 $(BUILD)/mismatch/$$corner.log; done; [ $$failed = 0 ]
	$(PYTHON) -m morrow_quad.records mismatch $(BUILD)/mismatch "$(MISMATCH_CORNERS)" >$(BUILD)/mismatch/results.txt
	@cat $(BUILD)/mismatch/results.txt

# The next stage's input level, outside CI: gain and THD with the load returned to a fraction of VDD
# other than one half, at tt, slow and fast, one run folder per bench and corner in build/load_range,
# from records/load_range.toml, which holds the specification's rows alone.
LOAD_CORNERS := tt slow fast
LOAD_FRACTIONS := 0.3,0.4,0.6,0.7

.PHONY: load_range

load_range: netlist layout
	@rm -rf $(BUILD)/load_range && mkdir -p $(BUILD)/load_range
	@for corner in $(LOAD_CORNERS); do for bench in gain thd; do echo "$$bench $$corner"; done; done \
	  | xargs -P $(JOBS) -n 2 sh -c 'signoff sim records/load_range.toml $$0 --corner $$1 --samples 0 -j 1 \
	      --at load_fraction=$(LOAD_FRACTIONS) --out $(BUILD)/load_range/$$0.$$1 >$(BUILD)/load_range/$$0.$$1.log 2>&1; \
	      echo "exit $$? $$0 $$1" >>$(BUILD)/load_range/$$0.$$1.log'
	@grep -h "^exit\|^gain \|^thd " $(BUILD)/load_range/*.log

# quad_ctrl through the stock OpenROAD flow, outside signoff; the run is left in build/flow
.PHONY: control_flow

control_flow:
	$(PYTHON) flow/control_flow.py

# Model records, outside CI: the records bench at tt, slow and fast and at each temperature, one
# folder a run, collected into doc/records/ (tables and pictures, committed)
RECORD_CORNERS := tt slow fast
RECORD_TEMPERATURES := -40 0 27 55 85

.PHONY: records

records: netlist layout model
	@rm -rf $(BUILD)/records && mkdir -p $(BUILD)/records
	@for corner in $(RECORD_CORNERS); do for temp in $(RECORD_TEMPERATURES); do echo "$$corner $$temp"; done; done \
	  | xargs -P $(JOBS) -n 2 sh -c 'signoff sim records/morrow_quad.toml records -j 1 --corner $$0 --samples 0 \
	      --at temp=$$1 --out $(BUILD)/records/$$0.$$1 >$(BUILD)/records/$$0.$$1.log 2>&1; \
	      echo "exit $$? $$0 $$1" >>$(BUILD)/records/$$0.$$1.log'
	$(PYTHON) -m morrow_quad.records collect $(BUILD)/records doc/records \
	  --corners "$(RECORD_CORNERS)" --temperatures "$(RECORD_TEMPERATURES)"

# THD against the excitation amplitude at tt, slow and fast, outside CI. One run folder per corner
# in build/thd_sweep, one core each; the table is written to doc/records/thd_amplitude.txt.
THD_CORNERS := tt slow fast
THD_AMPLITUDES := 5e-6,10e-6,15e-6,20e-6,30e-6,40e-6

.PHONY: thd_sweep

thd_sweep: netlist layout
	@rm -rf $(BUILD)/thd_sweep && mkdir -p $(BUILD)/thd_sweep doc/records
	@for corner in $(THD_CORNERS); do echo $$corner; done \
	  | xargs -P 3 -n 1 sh -c 'signoff sim signoff/morrow_quad.toml thd --corner $$0 --samples 0 -j 1 \
	      --at iamp=$(THD_AMPLITUDES) --out $(BUILD)/thd_sweep/$$0 >$(BUILD)/thd_sweep/$$0.log 2>&1; \
	      echo "exit $$?" >>$(BUILD)/thd_sweep/$$0.log'
	$(PYTHON) records/thd_table.py $(BUILD)/thd_sweep "$(THD_CORNERS)" $(THD_AMPLITUDES) doc/records/thd_amplitude.txt
	@cat doc/records/thd_amplitude.txt
