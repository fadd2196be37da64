PYTHON ?= python3
VENV = .venv
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD = build
JOBS ?= $(shell nproc)

LOGIC = ecrl_buf_1 ecrl_buf_2 ecrl_and2_1 ecrl_ao21_1
CELLS = $(LOGIC) ecrl_tap
CORNERS = tt_025C_1v80 ss_100C_1v60
TYPICAL = tt_025C_1v80

SCHEMATICS = $(CELLS:%=$(BUILD)/xschem/%.sch)
SYMBOLS = $(CELLS:%=$(BUILD)/xschem/%.sym)
NETLISTS = $(CELLS:%=$(BUILD)/xschem/%.spice)
LAYOUTS = $(CELLS:%=$(BUILD)/mag/%.mag)
STREAMS = $(CELLS:%=$(BUILD)/gds/%.gds)
ABSTRACTS = $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/ecrl_site.lef
MODELS = $(LOGIC:%=$(BUILD)/verilog/%.v)
EXTRACTED = $(CELLS:%=$(BUILD)/extracted/%.spice)
RANGE = $(BUILD)/working_range/working_range.toml
RESULTS = $(foreach corner,$(CORNERS),$(LOGIC:%=$(BUILD)/lib/cells/%__$(corner).json))
LIBERTY = $(CORNERS:%=$(BUILD)/lib/ecrl__%.lib)
FOURPHASE = $(foreach corner,$(CORNERS),$(LOGIC:%=fourphase-%-$(corner)))

GENERATOR = ecrl/__init__.py ecrl/catalogue.py ecrl/rules.py ecrl/sizes.py rules/ecrl_sky130.toml
SIZES = cells/sizes.toml
SIZINGS = $(LOGIC:%=$(BUILD)/sizing/%.json)
SIZING_REPORT = $(BUILD)/reports/sizing.md
RUN = commit $(shell git rev-parse --short HEAD 2>/dev/null)

# the drive 1 cell of the same function, which a wider drive is sized against
first_drive = $(patsubst %_$(lastword $(subst _, ,$(1))),%_1,$(1))

.PHONY: calibration library sizes extracted characterisation fourphase block block-access block-report $(FOURPHASE) datasheet views test pytest signoff clean
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

# the inverter of "From switch to device" beside the lesson's figures, compared and never gated
calibration:
	$(PYTHON) -m ecrl.calibration --out $(BUILD)/calibration

library: $(NETLISTS) $(STREAMS) $(ABSTRACTS) $(EXTRACTED) $(LIBERTY) $(MODELS)

# sizing, one session for each cell and drive; views are made from the committed table, which
# [[rebuilt]] holds equal to the one built here
SIZER = ecrl/sizing.py ecrl/spice.py ecrl/bins.py ecrl/dc.py ecrl/schematic.py ecrl/liberty.py ecrl/working_range.py \
	$(GENERATOR) reports/working_range.toml signoff/ecrl.limits.toml

$(BUILD)/sizing/%.json: $(SIZER) $$(filter-out $$@,$(BUILD)/sizing/$$(call first_drive,$$*).json)
	$(PYTHON) -m ecrl.sizing cell $* --out $@ \
		$(if $(filter-out $*,$(call first_drive,$*)),--reference $(BUILD)/sizing/$(call first_drive,$*).json)

$(BUILD)/sizes.toml: $(SIZINGS)
	$(PYTHON) -m ecrl.sizing table --out $@ $^

$(SIZING_REPORT): $(SIZINGS)
	$(PYTHON) -m ecrl.sizing report --out $@ --run "$(RUN)" $^

# adopts the study's table and report; make views then follows it
sizes: $(BUILD)/sizes.toml $(SIZING_REPORT)
	cp $(BUILD)/sizes.toml $(SIZES)
	cp $(SIZING_REPORT) reports/sizing.md

# schematics and netlists
$(BUILD)/xschem/%.sch $(BUILD)/xschem/%.sym &: ecrl/schematic.py $(GENERATOR) $(SIZES)
	$(PYTHON) -m ecrl.schematic --out $(BUILD)/xschem $*

$(BUILD)/xschem/%.spice: $(BUILD)/xschem/%.sch $(BUILD)/xschem/%.sym ecrl/netlist.py ecrl/bins.py
	$(PYTHON) -m ecrl.netlist $<

# layouts, streams and abstracts
$(BUILD)/mag/%.mag: ecrl/layout.py $(GENERATOR) $(SIZES)
	$(PYTHON) -m ecrl.layout --out $(BUILD)/mag $*

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef &: $(BUILD)/mag/%.mag ecrl/views.tcl ecrl/lef.py
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	CELL=$* BUILD=$(abspath $(BUILD)) $(MAGIC) ecrl/views.tcl > $(BUILD)/lef/$*.magic.log 2>&1 \
		|| { cat $(BUILD)/lef/$*.magic.log; exit 1; }
	$(PYTHON) -m ecrl.lef stamp $(BUILD)/lef/$*.lef

$(BUILD)/lef/ecrl_site.lef: ecrl/lef.py $(GENERATOR)
	$(PYTHON) -m ecrl.lef site $@

# extraction, the netlist that characterisation and the benches simulate
$(BUILD)/extracted/%.spice: $(BUILD)/mag/%.mag $(BUILD)/xschem/%.spice signoff/ecrl.toml ecrl/bins.py
	signoff extract signoff/ecrl.toml $*
	$(PYTHON) -m ecrl.bins $@

extracted: $(EXTRACTED)

# working range of PC quarters, from the residual study of every logic cell
$(RANGE): ecrl/working_range.py ecrl/spice.py ecrl/catalogue.py $(LOGIC:%=$(BUILD)/extracted/%.spice) \
		signoff/ecrl.toml signoff/ecrl.limits.toml
	$(PYTHON) -m ecrl.working_range --out $@

# characterisation, one ngspice session for each cell and corner
CHARACTERISER = ecrl/characterise.py ecrl/spice.py ecrl/waveform.py ecrl/liberty.py ecrl/catalogue.py

$(BUILD)/lib/cells/%.json: $(RANGE) $(CHARACTERISER) $$(BUILD)/extracted/$$(word 1,$$(subst __, ,$$*)).spice
	$(PYTHON) -m ecrl.characterise $(word 1,$(subst __, ,$*)) $(word 2,$(subst __, ,$*)) \
		--netlist $(BUILD)/extracted/$(word 1,$(subst __, ,$*)).spice --range $(RANGE) --out $@

$(BUILD)/lib/ecrl__%.lib: $$(foreach cell,$$(LOGIC),$(BUILD)/lib/cells/$$(cell)__$$*.json) ecrl/liberty.py
	$(PYTHON) -m ecrl.liberty $* --out $@ $(filter %.json,$^)

characterisation: $(LIBERTY)

# the sessions of ecrl_ao21_1 take about two thirds of the stage's core time, so they start first and
# the other sessions share the cores after them
FIRST_SESSIONS = $(filter $(BUILD)/lib/cells/ecrl_ao21_1__%,$(RESULTS))

# time-step study: every session again at half of each largest step, against the library's own
STEP_STUDY = $(BUILD)/time_step
SESSIONS = $(foreach corner,$(CORNERS),$(LOGIC:%=%__$(corner)))

$(STEP_STUDY)/%.json: $(RANGE) $(CHARACTERISER) $$(BUILD)/extracted/$$(word 1,$$(subst __, ,$$*)).spice
	$(PYTHON) -m ecrl.characterise $(word 1,$(subst __, ,$*)) $(word 2,$(subst __, ,$*)) --step-scale 0.5 \
		--netlist $(BUILD)/extracted/$(word 1,$(subst __, ,$*)).spice --range $(RANGE) --out $@

$(STEP_STUDY)/time_step.md: $(RESULTS) $(SESSIONS:%=$(STEP_STUDY)/%.json) ecrl/step_study.py
	$(PYTHON) -m ecrl.step_study --step $(BUILD)/lib/cells --halved $(STEP_STUDY) --names $(SESSIONS) \
		--run "$(RUN)" --out $@

.PHONY: time-step
time-step: $(STEP_STUDY)/time_step.md
	cp $< reports/time_step.md

# behavioural models, with delays and limits from the typical library
$(BUILD)/verilog/%.v: ecrl/verilog.py $(GENERATOR) $(BUILD)/lib/ecrl__$(TYPICAL).lib
	$(PYTHON) -m ecrl.verilog --out $(BUILD)/verilog --liberty $(BUILD)/lib/ecrl__$(TYPICAL).lib $*

# each extracted cell against its Verilog model through four quarters, one target for each cell and
# corner, named fourphase-CELL-CORNER
fourphase_cell = $(word 1,$(subst -, ,$(1)))
fourphase_corner = $(word 2,$(subst -, ,$(1)))

$(FOURPHASE): fourphase-%: $$(BUILD)/extracted/$$(call fourphase_cell,$$*).spice \
		$$(BUILD)/verilog/$$(call fourphase_cell,$$*).v $(RANGE) ecrl/fourphase.py
	$(PYTHON) -m ecrl.fourphase --cell $(call fourphase_cell,$*) --corner $(call fourphase_corner,$*) \
		--out $(BUILD)/fourphase/$(call fourphase_cell,$*)/$(call fourphase_corner,$*)

fourphase: $(FOURPHASE)

# the block of central cells, placed and routed at the stated utilisation with a fixed thread count
FLOW_HOME ?= /opt/orfs/flow
BLOCK = $(BUILD)/block
TOP = ecrl_adder4
UTILISATION = 70
THREADS = 2
TECH_LEF = $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
TIMING_LIBERTY = $(CORNERS:%=lib/ecrl__%.lib)
BLOCK_LEFS = $(CELLS:%=$(BUILD)/lef/%.lef)
BLOCK_INPUTS = $(BLOCK)/$(TOP).v $(BLOCK)/rules.tcl flow/block.tcl flow/wells.tcl flow/pdn.tcl $(BLOCK_LEFS) \
	$(BUILD)/lef/ecrl_site.lef lib/ecrl__$(TYPICAL).lib
BLOCK_ENV = NETLIST=$(BLOCK)/$(TOP).v TOP=$(TOP) CELL_LEFS="$(BLOCK_LEFS)" SITE_LEF=$(BUILD)/lef/ecrl_site.lef \
	LIBERTY=lib/ecrl__$(TYPICAL).lib SETTINGS=$(BLOCK)/rules.tcl FLOW_HOME=$(FLOW_HOME)
BLOCK_RUN = $(BLOCK)/figures.tsv $(BLOCK)/wire_length.txt $(BLOCK)/route_drc.rpt $(BLOCK)/$(TOP).odb $(BLOCK)/$(TOP).def \
	$(BLOCK)/$(TOP).spef $(BLOCK)/$(TOP).routed.v

# the adder block's netlist, written only when its stages, cells and loads pass
$(BLOCK)/$(TOP).v: ecrl/block.py ecrl/catalogue.py ecrl/liberty.py signoff/ecrl.toml lib/ecrl__tt_025C_1v80.lib
	$(PYTHON) -m ecrl.block --out $@

# all 512 additions of the adder through the cells' models on four phases
.PHONY: block-sim
block-sim: $(BLOCK)/$(TOP).v $(MODELS) ecrl/block_sim.py
	$(PYTHON) -m ecrl.block_sim --netlist $(BLOCK)/$(TOP).v --models $(BUILD)/verilog --out $(BLOCK)/sim

$(BLOCK)/rules.tcl: ecrl/rules.py rules/ecrl_sky130.toml
	$(PYTHON) -m ecrl.rules --tcl $@

$(BLOCK_RUN) &: $(BLOCK_INPUTS)
	BLOCK_DIR=$(BLOCK) UTILISATION=$(UTILISATION) $(BLOCK_ENV) \
		openroad -threads $(THREADS) -exit -no_init flow/block.tcl > $(BLOCK)/flow.log 2>&1 \
		|| { tail -40 $(BLOCK)/flow.log; exit 1; }

$(BLOCK)/$(TOP).gds: $(BLOCK)/$(TOP).def flow/stream.py $(STREAMS) $(BLOCK_LEFS) $(BUILD)/lef/ecrl_site.lef \
		$(VENV)/bin/pytest
	$(VENV)/bin/python flow/stream.py --def $< --top $(TOP) --out $@ --gds $(STREAMS) \
		--lef $(TECH_LEF) $(BUILD)/lef/ecrl_site.lef $(BLOCK_LEFS)

# setup, loads, slews and PC slews at both corners and both ends of the working range
$(BLOCK)/timing_counts.tsv: $(BLOCK_RUN) flow/sta.tcl ecrl/timing.py ecrl/liberty.py $(TIMING_LIBERTY) \
		reports/working_range.toml signoff/ecrl.toml
	$(PYTHON) -m ecrl.timing --block $(BLOCK) --top $(TOP)

.PHONY: block-timing
block-timing: $(BLOCK)/timing_counts.tsv

$(BLOCK)/block.md: $(BLOCK_RUN) $(BLOCK)/timing_counts.tsv $(BLOCK)/access_points.tsv ecrl/block_report.py
	$(PYTHON) -m ecrl.block_report --block $(BLOCK) --top $(TOP) --run "$(RUN)" --out $@

# every access point of every signal pin, from the routed block's database
$(BLOCK)/access_points.tsv: $(BLOCK)/$(TOP).odb flow/access_points.py
	BLOCK_DIR=$(BLOCK) TOP=$(TOP) openroad -python -exit flow/access_points.py > $(BLOCK)/access_points.log 2>&1 \
		|| { tail -40 $(BLOCK)/access_points.log; exit 1; }

# two distinct on-grid access points for every signal pin (design review R3)
block-access: $(BLOCK)/access_points.tsv ecrl/pin_access.py rules/ecrl_sky130.toml
	$(PYTHON) -m ecrl.pin_access --report $<

block: $(BLOCK)/$(TOP).gds $(BLOCK)/block.md block-access

# adopts the report of the block run on this commit
block-report: $(BLOCK)/block.md
	cp $< reports/block.md

# utilisation study, each step in its own run folder
STUDY = $(BUILD)/utilisation
STEPS = 50 60 70 80 85
STEP_LIMIT = 1200

# a failed flow is a result of the study, so the recipe keeps its exit code and goes on, and it writes
# the status file last so that a folder without one reads as an unfinished step; the access points and
# the timing of a routed step are read by the report, whose readers fail where either did not run
$(STUDY)/%/status.tsv: $(BLOCK_INPUTS) flow/access_points.py flow/sta.tcl ecrl/timing.py $(TIMING_LIBERTY)
	rm -rf $(@D) && mkdir -p $(@D)
	start=$$(date +%s%3N); status=0; \
	BLOCK_DIR=$(@D) UTILISATION=$* $(BLOCK_ENV) timeout $(STEP_LIMIT) \
		openroad -threads $(THREADS) -exit -no_init flow/block.tcl > $(@D)/flow.log 2>&1 || status=$$?; \
	wall=$$(( $$(date +%s%3N) - start )); \
	if [ $$status -eq 0 ]; then \
		BLOCK_DIR=$(@D) TOP=$(TOP) openroad -python -exit flow/access_points.py > $(@D)/access_points.log 2>&1; \
		$(PYTHON) -m ecrl.timing --block $(@D) --top $(TOP) > $(@D)/timing.log 2>&1; \
	fi; \
	printf 'exit\t%s\nwall_ms\t%s\nlimit_s\t%s\nthreads\t%s\ncores\t%s\n' $$status \
		$$wall $(STEP_LIMIT) $(THREADS) $$(nproc) > $@.part && mv $@.part $@

$(STUDY)/utilisation.md: $(STEPS:%=$(STUDY)/%/status.tsv) ecrl/utilisation.py ecrl/block_report.py \
		ecrl/pin_access.py ecrl/timing.py
	$(PYTHON) -m ecrl.utilisation report --study $(STUDY) --steps $(STEPS) --run "$(RUN)" --out $@

.PHONY: utilisation block-repeat
utilisation: $(STUDY)/utilisation.md
	cp $< reports/utilisation.md

# the committed step routed a second time, which must give the block run's result again
REPEAT = $(BLOCK)/repeat

$(REPEAT)/figures.tsv: $(BLOCK_INPUTS) $(BLOCK)/figures.tsv
	rm -rf $(REPEAT) && mkdir -p $(REPEAT)
	BLOCK_DIR=$(REPEAT) UTILISATION=$(UTILISATION) $(BLOCK_ENV) \
		openroad -threads $(THREADS) -exit -no_init flow/block.tcl > $(REPEAT)/flow.log 2>&1 \
		|| { tail -40 $(REPEAT)/flow.log; exit 1; }

block-repeat: $(REPEAT)/figures.tsv ecrl/repeat.py
	$(PYTHON) -m ecrl.repeat --first $(BLOCK) --second $(REPEAT) --top $(TOP)

# the datasheet quotes the runs above and the dc, energy and tap benches on this commit
datasheet: $(LIBERTY) $(RANGE) $(EXTRACTED) $(LAYOUTS) fourphase
	$(PYTHON) -m ecrl.datasheet --out doc/datasheet.rst

# committed copies of the built views
views: library
	mkdir -p xschem mag lef lib verilog reports
	cp $(SCHEMATICS) $(SYMBOLS) xschem/
	cp $(LAYOUTS) mag/
	cp $(ABSTRACTS) lef/
	cp $(LIBERTY) lib/
	cp $(MODELS) verilog/
	cp $(RANGE) reports/

$(VENV)/bin/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

pytest: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: library
	signoff run signoff/ecrl.toml

# each stage prints its wall time and its count of ngspice processes
test: $(VENV)/bin/pytest
	$(PYTHON) -m ecrl.stage calibration -- $(MAKE) --no-print-directory calibration
	$(PYTHON) -m ecrl.stage sizing -- $(MAKE) --no-print-directory -j $(JOBS) $(BUILD)/sizes.toml $(SIZING_REPORT)
	$(PYTHON) -m ecrl.stage views -- $(MAKE) --no-print-directory $(NETLISTS) $(STREAMS) $(ABSTRACTS) $(EXTRACTED)
	$(PYTHON) -m ecrl.stage characterisation -- $(MAKE) --no-print-directory -j $(JOBS) $(RANGE) $(FIRST_SESSIONS) \
		$(LIBERTY) $(MODELS)
	$(PYTHON) -m ecrl.stage fourphase -- $(MAKE) --no-print-directory -j $(JOBS) fourphase
	$(PYTHON) -m ecrl.stage block -- $(MAKE) --no-print-directory block
	$(PYTHON) -m ecrl.stage block-repeat -- $(MAKE) --no-print-directory block-repeat
	$(PYTHON) -m ecrl.stage tests -- $(MAKE) --no-print-directory block-sim pytest
	$(PYTHON) -m ecrl.stage signoff -- signoff run signoff/ecrl.toml

clean:
	rm -rf $(BUILD)
