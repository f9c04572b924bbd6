# pawtile build and checks

PYTHON ?= python3
BUILD ?= build

.PHONY: all layouts test check-centroid check-rings own-checks signoff area-crosscheck check clean

all: layouts

# Layouts, netlists and areas
layouts:
	$(PYTHON) -m pawtile.build $(BUILD)

# Library tests; pytest exits 5 when it collects nothing, which counts as a failure here
test:
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

check-centroid: layouts
	$(PYTHON) -m pawtile.checks.centroid $(BUILD)/gds

check-rings: layouts
	$(PYTHON) -m pawtile.checks.ring $(BUILD)/gds

own-checks: check-centroid check-rings

signoff: layouts
	signoff run signoff/comparator.toml

area-crosscheck:
	$(PYTHON) -m pawtile.area $(BUILD)/area.csv $(BUILD)/signoff/comparator/report.json

check: layouts test own-checks signoff area-crosscheck

clean:
	rm -rf $(BUILD)
