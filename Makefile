# kabel GPS L1 LNA

PYTHON := .venv/bin/python
CONFIG := signoff/lna.toml
SIM := build/signoff/lna.sim

.PHONY: all venv table test signoff layout picture clean

all: table

venv: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# typical corner on transistors
table: venv
	signoff sim $(CONFIG) rf --corner tt --samples 0
	signoff sim $(CONFIG) rf_schematic --corner tt --samples 0
	signoff sim $(CONFIG) function --corner tt --samples 0
	@cat $(SIM).rf/spec/table.md
	@tail -n +3 $(SIM).rf_schematic/spec/table.md
	@tail -n +3 $(SIM).function/spec/table.md

test: venv
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

signoff: venv
	signoff run $(CONFIG)

# drawn core
layout:
	$(PYTHON_EXE) layout/lna_core.py

picture: layout
	$(PYTHON_EXE) layout/render.py

clean:
	rm -rf build
