# asyncsettle main job, tests and studies

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtp_1 \
         sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_sdfbbp_1
NETLISTS := $(CELLS:%=build/extracted/%.spice)
CONVERGENCE := sky130_fd_sc_hd__dfxtp_1:rise,sky130_fd_sc_hd__dlxtp_1:rise,sg13g2_dfrbp_1:fall,sg13g2_dlhq_1:fall

.PHONY: all characterise check paths test study clean

# Time the published libraries even when a cell missed its checks, and keep the check's status
all: $(VENV)/installed $(NETLISTS)
	$(MAKE) characterise; status=$$?; $(MAKE) paths && exit $$status

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# Extract the layout netlists with the sign-off's own flow
build/extracted/sky130_%.spice:
	signoff extract signoff/sky130hd.toml sky130_$*

build/extracted/sg13g2_%.spice:
	signoff extract signoff/sg13g2.toml sg13g2_$*

# Characterise into build/lib, check, and publish what passes into lib/
characterise: $(VENV)/installed $(NETLISTS)
	$(PYTHON) -m asyncsettle characterise $(CELLS) --out build/lib
	$(PYTHON) -m asyncsettle check build/lib/*/*.lib --convergence $(CONVERGENCE) --publish lib \
	    --report reports/metastability.csv --constraint-report reports/constraints.csv

check: $(VENV)/installed $(NETLISTS)
	$(PYTHON) -m asyncsettle check lib/*/*.lib

# Map, time and play back a two-cell design with every committed library
paths: $(VENV)/installed $(NETLISTS)
	$(PYTHON) -m asyncsettle paths lib/*/*.lib --report reports/timed_paths.csv

test: $(VENV)/installed $(NETLISTS)
	$(PYTHON) -m pytest -q tests

# Sweep study of every cell: source checks and full settling-time histograms against the direct method
study: $(VENV)/installed $(NETLISTS)
	$(PYTHON) -m asyncsettle sweep $(CELLS) --report reports/sweep.md

clean:
	rm -rf build/runs build/lib build/fits build/reports build/sweep build/paths
