# asyncsettle main job, tests and studies

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := sky130_fd_sc_hd__dfxtp_1 sg13g2_dfrbp_1

.PHONY: all characterise check test clean

all: characterise

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# Characterise into build/lib, check, and publish what passes into lib/
characterise: $(VENV)/installed
	$(PYTHON) -m asyncsettle characterise $(CELLS) --out build/lib
	$(PYTHON) -m asyncsettle check build/lib/*/*.lib --publish lib

check: $(VENV)/installed
	$(PYTHON) -m asyncsettle check lib/*/*.lib

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/runs build/lib build/fits
