# pawtile build and checks

VENV ?= .venv
PYTHON := $(VENV)/bin/python
BUILD ?= build
NETLIST ?= $(BUILD)/signoff/comparator/netlists/latch_test.spice
SCHEMATIC ?= netlist/latch_test.spice
DELAY_NETLIST ?= $(BUILD)/signoff/comparator/netlists/delay_test.spice
DELAY_SCHEMATIC ?= $(BUILD)/netlist/delay_test.spice

.PHONY: all layouts test check-centroid check-rings check-own-rules check-kit-lvs own-checks baseline signoff area-crosscheck floorplan check-symmetry latch-bench delay-bench delay-bias pair-size switch-stimulus sar-inputs sar-study check-sar check clean

all: layouts

# Make the virtual environment once, and again when pyproject.toml changes
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --editable ".[test]"
	touch $@

# Build layouts, netlists and areas
layouts: $(VENV)/installed
	$(PYTHON) -m pawtile.build $(BUILD)

# Run the library tests; pytest exits 5 when it collects nothing, which counts as a failure here
test: $(VENV)/installed
	$(PYTHON) -m pytest -v -s tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

check-centroid: layouts
	$(PYTHON) -m pawtile.checks.centroid $(BUILD)/gds

check-rings: layouts
	$(PYTHON) -m pawtile.checks.ring $(BUILD)/gds

check-own-rules: layouts
	$(PYTHON) -m pawtile.checks.own_rules $(BUILD)/gds

# Run the kit's LVS deck in deep mode on the cell whose sign-off LVS is pending for a reason of the tool,
# and on the test cells of the two-row mirror, the three-row latch and the delay
check-kit-lvs: layouts
	$(PYTHON) -m pawtile.checks.kit_lvs $(BUILD)/gds $(BUILD)/netlist dense_space_test mirror_p_test latch_test starved_test delay_test

own-checks: check-centroid check-rings check-own-rules check-kit-lvs

# Place the kit's PCells for the devices of every primitive, check them with the kit's DRC deck and compare the areas
baseline: layouts
	$(PYTHON) -m pawtile.baseline $(BUILD)

signoff: layouts
	signoff run signoff/comparator.toml

area-crosscheck: $(VENV)/installed
	$(PYTHON) -m pawtile.area $(BUILD)/area.csv $(BUILD)/signoff/comparator/report.json

# Estimate the comparator's area from the primitives' drawn sizes
floorplan: layouts
	$(PYTHON) -m pawtile.floorplan $(BUILD)/area.csv --output $(BUILD)/floorplan/floorplan.md

# Compare the extracted capacitances and junctions of every declared pair, after the sign-off has extracted them
check-symmetry: $(VENV)/installed
	$(PYTHON) -m pawtile.checks.symmetry $(BUILD)/gds $(BUILD)/signoff/comparator/netlists signoff/pending

# Find the latch's trip point on NETLIST and SCHEMATIC, at each common mode and load
latch-bench: $(VENV)/installed
	$(PYTHON) benches/latch_bench.py sweep --netlist $(NETLIST) --schematic $(SCHEMATIC) --build $(BUILD)/latch_bench

# Measure the delay of delay_test on DELAY_NETLIST and DELAY_SCHEMATIC at each corner, next to the hand estimate
delay-bench: $(VENV)/installed
	$(PYTHON) benches/delay_bench.py sweep --netlist $(DELAY_NETLIST) --schematic $(DELAY_SCHEMATIC) --build $(BUILD)/delay_bench

# Measure the comparator's t_p in every stress mode, with and without a full-scale residue step
delay-bias: $(VENV)/installed
	$(PYTHON) benches/delay_bias.py --build $(BUILD)/delay_bias

# Measure the preamplifier's noise at ss_hot and the reconnection loss at tt against the input pair's width
pair-size: $(VENV)/installed
	$(PYTHON) benches/pair_size.py --build $(BUILD)/pair_size

# Measure the SAR study's tables on the reference again (alpha, tail voltage and timing), after a change to it
sar-inputs: $(VENV)/installed
	$(PYTHON) benches/sar_inputs.py --build $(BUILD)/sar_inputs

# Run the behavioural SAR and write its report and DNL plot into SAR_OUT
SAR_OUT ?= doc
sar-study: $(VENV)/installed
	$(PYTHON) benches/sar.py --report $(SAR_OUT)/sar_study.md --plot $(SAR_OUT)/sar_dnl.png

# Run the behavioural SAR and compare its report with the committed one
check-sar: $(VENV)/installed
	$(PYTHON) benches/sar.py --report $(BUILD)/sar/sar_study.md
	diff -u doc/sar_study.md $(BUILD)/sar/sar_study.md || { echo "doc/sar_study.md is out of date: run make sar-study"; exit 1; }

# Write the switch-order bench's stimulus again after a change to its generator
switch-stimulus:
	python3 benches/switch_order_stimulus.py

check: layouts test own-checks baseline floorplan signoff area-crosscheck check-symmetry latch-bench delay-bench delay-bias pair-size check-sar

clean:
	rm -rf $(BUILD)
