PYTHON ?= python3
VENV = .venv
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD = build

LOGIC = ecrl_buf_1
CELLS = $(LOGIC) ecrl_tap

SCHEMATICS = $(CELLS:%=$(BUILD)/xschem/%.sch)
SYMBOLS = $(CELLS:%=$(BUILD)/xschem/%.sym)
NETLISTS = $(CELLS:%=$(BUILD)/xschem/%.spice)
LAYOUTS = $(CELLS:%=$(BUILD)/mag/%.mag)
STREAMS = $(CELLS:%=$(BUILD)/gds/%.gds)
ABSTRACTS = $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/ecrl_site.lef
MODELS = $(LOGIC:%=$(BUILD)/verilog/%.v)

GENERATOR = ecrl/__init__.py ecrl/catalogue.py ecrl/rules.py ecrl/sizes.py rules/ecrl_sky130.toml
SIZES = cells/sizes.toml

.PHONY: library views test pytest signoff clean
.DELETE_ON_ERROR:
.SECONDARY:

library: $(NETLISTS) $(STREAMS) $(ABSTRACTS) $(MODELS)

# schematics and netlists
$(BUILD)/xschem/%.sch $(BUILD)/xschem/%.sym &: ecrl/schematic.py $(GENERATOR) $(SIZES)
	$(PYTHON) -m ecrl.schematic --out $(BUILD)/xschem $*

$(BUILD)/xschem/%.spice: $(BUILD)/xschem/%.sch $(BUILD)/xschem/%.sym ecrl/netlist.py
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

# behavioural models
$(BUILD)/verilog/%.v: ecrl/verilog.py $(GENERATOR)
	$(PYTHON) -m ecrl.verilog --out $(BUILD)/verilog $*

# committed copies of the built views
views: library
	mkdir -p xschem mag lef verilog
	cp $(SCHEMATICS) $(SYMBOLS) xschem/
	cp $(LAYOUTS) mag/
	cp $(ABSTRACTS) lef/
	cp $(MODELS) verilog/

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
	$(PYTHON) -m ecrl.stage views -- $(MAKE) --no-print-directory library
	$(PYTHON) -m ecrl.stage tests -- $(VENV)/bin/python -m pytest -q tests
	$(PYTHON) -m ecrl.stage signoff -- signoff run signoff/ecrl.toml

clean:
	rm -rf $(BUILD)
