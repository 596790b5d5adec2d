# kabel GPS L1 LNA

PYTHON := .venv/bin/python
CONFIG := signoff/lna.toml
SIM := build/signoff/lna.sim
CROSSINGS_CONFIG := crossings/lna.toml
CROSSINGS := ff_hot_1v08 ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,rf function model,build/crossings/$(corner)/$(bench).log))
EM_VENV := build/em-venv
EM_PACKAGES := palace-solver==0.18.1.post5 gds2palace==0.9.2
RF_CORNERS := tt ss_hot ss_cold ff_cold
RF_LOGS := $(foreach corner,$(RF_CORNERS),build/rf/$(corner).log)
RF_INPUTS := benches/rf.sp benches/rf_post.py benches/package.spice $(wildcard ip/*.spice) \
	$(addprefix kabel/,__init__.py noise.py ports.py rf.py spice.py worst.py) \
	$(CONFIG) signoff/lna.limits.toml build/gds/lna_core.gds build/coils/ld_coil.spice build/coils/ls_coil.spice

.PHONY: all venv table test signoff model layout picture em two-tone two-tone-reference crossings s2p plots noise-table clean FORCE

all: table

venv: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# typical corner on transistors
table: venv layout rtl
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

# behavioural model
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# drawn core and coils, then the coils' netlists from their GDS
layout:
	$(PYTHON_EXE) layout/lna_core.py
	$(PYTHON_EXE) layout/coils.py
	$(PYTHON_EXE) layout/coil_netlist.py

# die with both coils, its area and its picture
picture: layout
	$(PYTHON_EXE) layout/die.py

# Palace runs of the coils and the pair, outside CI
# Ld took 36 minutes and 13 GB, Ls 15 minutes and the pair 48 minutes with palace -np 3.
em: picture $(EM_VENV)/stamp
	signoff sim signoff/ld_coil.toml coil --corner tt --samples 0 --out build/em/model_ld
	signoff sim signoff/ls_coil.toml coil --corner tt --samples 0 --out build/em/model_ls
	$(EM_VENV)/bin/python benches/em.py

$(EM_VENV)/stamp:
	python3 -m venv $(EM_VENV)
	$(EM_VENV)/bin/pip install --quiet --disable-pip-version-check $(EM_PACKAGES)
	touch $@

build/gds/lna_core.gds: layout/lna_core.py
	$(PYTHON_EXE) layout/lna_core.py

build/coils/ld_coil.spice build/coils/ls_coil.spice: layout/coils.py layout/coil_netlist.py
	$(PYTHON_EXE) layout/coils.py
	$(PYTHON_EXE) layout/coil_netlist.py

# transistor two-tone run at tt, and its reference without the gain-step blocks
two-tone: venv layout
	signoff sim $(CONFIG) two_tone --corner tt --samples 0 --out build/two_tone

two-tone-reference: venv layout
	signoff sim $(CONFIG) two_tone_bare --corner tt --samples 0 --out build/two_tone_bare

build/two_tone/spec/two_tone/tt/command.log:
	$(MAKE) two-tone

# model run at tt for the two-tone plot
build/model_runs/tt.log: model/lna.va benches/model.py $(wildcard benches/model/*.sp) \
		kabel/model.py kabel/twotone.py $(RF_INPUTS) | .venv/stamp
	@mkdir -p $(@D)
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_runs/tt > $@ 2>&1 || \
		{ cat $@; rm -f $@; exit 1; }

# crossings outside CI
# signoff sim exits non-zero on a missed row as well as on a failed run. Every
# run still goes ahead, so the record is whole, and the target fails at the end
# naming each such run. make -j2 runs two benches at a time.
crossings: $(CROSSING_LOGS)
	@echo "crossings: figures"
	@grep -h -E '^(rf|function|model) ' $^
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

# rf runs at the sign-off corners
# Each run is shared by s2p and plots and reruns only when its inputs change.
# The log of a run that exited non-zero is dated back to 1970, so the next make
# runs it again. make -j2 runs two corners at a time.
RF_STATUS = for log in $(RF_LOGS); do \
		code=$$(sed -n 's/^rf: exit //p' $$log); \
		if [ -z "$$code" ]; then echo "rf: $$log did not finish"; status=1; \
		elif [ "$$code" != 0 ]; then echo "rf: $$log exit $$code (missed row or failed run)"; status=1; fi; \
	done

build/rf/%.log: $(RF_INPUTS) | .venv/stamp
	@mkdir -p $(@D)
	@echo "rf: run at $*"
	@start=$$(date +%s); \
	signoff sim $(CONFIG) rf --corner $* --samples 0 --out build/rf/$* > $@ 2>&1; \
	status=$$?; \
	echo "rf: $* took $$(( $$(date +%s) - start )) s" >> $@; \
	echo "rf: exit $$status" >> $@; \
	cat $@; \
	if [ $$status != 0 ]; then touch -d @0 $@; fi

# Touchstone files from the rf runs
s2p: $(RF_LOGS)
	@status=0; \
	$(PYTHON) benches/s2p.py $(RF_CORNERS) || status=1; \
	$(RF_STATUS); \
	exit $$status

# datasheet plots from the rf runs
plots: $(RF_LOGS) build/model_runs/tt.log build/two_tone/spec/two_tone/tt/command.log
	@status=0; \
	$(PYTHON) doc/plots.py $(RF_CORNERS) || status=1; \
	$(RF_STATUS); \
	exit $$status

# noise contributors at tt from the rf run
noise-table: build/rf/tt.log
	$(PYTHON) doc/noise_table.py build/rf/tt/spec/rf/tt

# controller RTL for d_cosim
# ngspice's libvvp is Icarus 13, so the iverilog first on PATH must be the
# same release.
.PHONY: rtl synth logic-netlist

rtl: build/rtl/gain_control.vvp

build/rtl/gain_control.vvp: rtl/gain_control.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# controller synthesis to the kit's standard cells
# Yosys's abc hangs with a long TMPDIR, so it is set to /tmp.
synth:
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

# controller benches on the synthesised netlist, outside signoff
logic-netlist: synth | .venv/stamp
	@for bench in controller reset; do \
		figure=$$(SIGNOFF_DIR=build/rtl/netlist_$$bench $(PYTHON) benches/logic.py $$bench \
			--netlist build/rtl/gain_control_synth.v) || exit 1; \
		echo "netlist $$bench: $$figure"; \
		case "$$figure" in *" = 0") ;; *) exit 1 ;; esac; \
	done

# input compression and device voltages in both gain states, outside CI
# Each corner runs its seventeen levels two at a time, beside the high state's
# eight levels without the gain-step blocks. make -j4 runs all four benches.
.PHONY: compression

COMPRESSION_LOGS := $(foreach bench,compression compression_bare,$(foreach corner,tt ff_cold,build/compression/$(bench)/$(corner).log))

compression: $(COMPRESSION_LOGS)
	@grep -h -E "(p1db|rating)" $^

build/compression/%.log: FORCE venv layout
	@mkdir -p $(@D)
	signoff sim $(CONFIG) $(*D) --corner $(*F) --samples 0 --out build/compression/$* > $@ 2>&1 || { cat $@; exit 1; }

# clock harmonic at RFOUT with no tone, outside CI
.PHONY: clock-harmonic

clock-harmonic: venv layout rtl
	signoff sim $(CONFIG) clock_harmonic --corner tt --samples 0 --out build/clock_harmonic

FORCE:

clean:
	rm -rf build
