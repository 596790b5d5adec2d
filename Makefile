# kabel GPS L1 LNA

PYTHON := .venv/bin/python
CONFIG := signoff/lna.toml
SIM := build/signoff/lna.sim
CROSSINGS_CONFIG := crossings/lna.toml
CROSSINGS := ff_hot_1v08 ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,rf function,build/crossings/$(corner)/$(bench).log))

.PHONY: all venv table test signoff layout picture crossings two-tone clean FORCE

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

# transistor two-tone run outside CI
# Three levels took 10 minutes on the extracted core at tt.
two-tone: venv layout
	signoff sim $(CONFIG) two_tone --corner tt --samples 0

# crossings outside CI
# signoff sim exits non-zero on a missed row as well as on a failed run. Every
# run still goes ahead, so the record is whole, and the target fails at the end
# naming each such run. make -j2 runs two benches at a time.
crossings: $(CROSSING_LOGS)
	@echo "crossings: figures"
	@grep -h -E '^(rf|function) ' $^
	@failed=0; for log in $^; do \
		status=$$(sed -n 's/^crossings: exit //p' $$log); \
		if [ -z "$$status" ]; then echo "crossings: $$log did not finish"; failed=1; \
		elif [ "$$status" != 0 ]; then echo "crossings: $$log exit $$status (missed row or failed run)"; failed=1; fi; \
	done; exit $$failed

build/crossings/%.log: FORCE venv
	@mkdir -p $(@D)
	@echo "crossings: $(notdir $*) at $(patsubst %/,%,$(dir $*))"
	@start=$$(date +%s); \
	signoff sim $(CROSSINGS_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
		--samples 0 --out build/crossings/$* > $@ 2>&1; \
	status=$$?; \
	echo "crossings: $(notdir $*) at $(patsubst %/,%,$(dir $*)) took $$(( $$(date +%s) - start )) s" >> $@; \
	echo "crossings: exit $$status" >> $@; \
	cat $@

FORCE:

clean:
	rm -rf build
