# pawtile build and checks

VENV ?= .venv
PYTHON := $(VENV)/bin/python
BUILD ?= build

.PHONY: all layouts test check-centroid check-rings check-own-rules own-checks signoff area-crosscheck check clean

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

own-checks: check-centroid check-rings check-own-rules

signoff: layouts
	signoff run signoff/comparator.toml

area-crosscheck: $(VENV)/installed
	$(PYTHON) -m pawtile.area $(BUILD)/area.csv $(BUILD)/signoff/comparator/report.json

check: layouts test own-checks signoff area-crosscheck

clean:
	rm -rf $(BUILD)
