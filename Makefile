VENV := .venv
PYTHON ?= $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
SPEC ?= specs/osi_lna.yaml
SIZES ?= specs/osi_lna_sizes.yaml
BUILD ?= build

export PDK_ROOT

# numpy would otherwise start a BLAS thread a core in every test and every tone fit beside the ngspice runs
export OPENBLAS_NUM_THREADS := 1

NETLIST := $(BUILD)/netlist/osi_lna.spice
GDS := $(BUILD)/gds/osi_lna.gds
BENCHES := $(BUILD)/benches
# flugmid.benches names the decks, so make follows them through one stamp
BENCH_STAMP := $(BENCHES)/.written
PACKAGE := $(wildcard flugmid/*.py flugmid/kit/*.py flugmid/blocks/*.py flugmid/blocks/*/*.py flugmid/blocks/*/*.j2)
KIT_SOURCES := $(wildcard flugmid/__init__.py flugmid/sizes.py flugmid/kit/*.py flugmid/blocks/*.py)
LAYOUT_SOURCES := layout/osi_lna.py layout/rows.py layout/draw.py
RING := $(BUILD)/reports/ring.txt
LATCHUP := $(BUILD)/reports/latchup.txt
EXTRACTED := build/extracted/osi_lna.spice
CALIBRATION := $(BUILD)/report/calibration.txt
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
INPUTS := $(BUILD)/inputs.txt
GMID := $(BUILD)/gmid
TABLES := $(foreach corner,tt ss ff sf fs,$(GMID)/ihp-sg13g2_$(corner).npz)
MOS_MODEL_FILES := $(wildcard $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/,\
	models/cornerMOSlv.lib models/sg13g2_moslv_mod.lib models/sg13g2_moslv_parm.lib osdi/psp103.osdi))
GMID_SOURCES := flugmid/gmid.py flugmid/ngspice.py $(KIT_SOURCES)

# The venv is made on first use. A PYTHON given on the command line (as the
# tests do) is taken as it is, so no venv is made for it.
ifeq ($(PYTHON),$(VENV)/bin/python)
PYTHON_READY := $(VENV)/.stamp
endif

.DELETE_ON_ERROR:
.PHONY: all netlist layout ring latchup benches tables extracted wiring calibration test venv clean FORCE

all: netlist layout ring latchup benches tables

netlist: $(NETLIST)

layout: $(GDS)

ring: $(RING)

latchup: $(LATCHUP)

benches: $(BENCH_STAMP)

tables: $(TABLES)

# Remember which spec and sizes were built, so that naming another file
# rebuilds even when that file is older than the outputs.
$(INPUTS): FORCE
	@mkdir -p $(@D)
	@echo '$(SPEC) $(SIZES)' | cmp -s - $@ || echo '$(SPEC) $(SIZES)' > $@

$(NETLIST): $(SPEC) $(SIZES) specs/corners.yaml $(PACKAGE) $(INPUTS) | $(PYTHON_READY)
	$(PYTHON) -m flugmid netlist --spec $(SPEC) --sizes $(SIZES) --out $@

# flugmid check refuses a bad spec or sizes file before the old GDS is removed. A layout
# run that fails leaves no GDS (.DELETE_ON_ERROR), so sign-off never judges a stale one.
$(GDS): $(SPEC) $(SIZES) $(KIT_SOURCES) $(LAYOUT_SOURCES) $(INPUTS) | $(PYTHON_READY)
	$(PYTHON) -m flugmid check --spec $(SPEC) --sizes $(SIZES)
	@rm -f $@
	@mkdir -p $(@D)
	@# The kit's PCell library writes a module to a fixed name in the temporary folder and deletes it, so two
	@# layouts at once (the fault builds of sign-off) each get a folder of their own.
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -r layout/osi_lna.py -rd sizes=$(SIZES) -rd out=$@; \
	status=$$?; rm -rf $$scratch; exit $$status

$(RING): $(GDS) layout/ring_check.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r layout/ring_check.py -rd gds=$< > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@cat $@

# LU.b on every part of N+Activ, with the kit's distance; the kit's DRC deck judges each shape as a whole
$(LATCHUP): $(GDS) layout/latchup_check.py layout/ring_check.py flugmid/kit/ihp_sg13g2.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r layout/latchup_check.py -rd gds=$< > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@cat $@

$(BENCH_STAMP): $(SPEC) $(wildcard benches/*.j2) flugmid/benches.py flugmid/spec.py $(INPUTS) | $(PYTHON_READY)
	$(PYTHON) -m flugmid benches --spec $(SPEC) --out $(BENCHES)
	@touch $@

# The tables take their lengths from the sizes file, so naming another one rebuilds them.
$(GMID)/sizes.txt: FORCE
	@mkdir -p $(@D)
	@echo '$(SIZES)' | cmp -s - $@ || echo '$(SIZES)' > $@

# One ngspice process per MOS corner, as many side by side as there are usable cores
$(TABLES) &: $(GMID_SOURCES) $(SIZES) $(GMID)/sizes.txt $(MOS_MODEL_FILES) | $(PYTHON_READY)
	$(PYTHON) -m flugmid.gmid --sizes $(SIZES) --out $(GMID) $(if $(GMID_JOBS),--jobs $(GMID_JOBS))

# signoff extract writes build/extracted/ from the GDS that the sign-off file
# names, whatever BUILD is set to.
extracted: $(NETLIST) $(GDS)
	signoff extract signoff/osi_lna.toml osi_lna

wiring: extracted | $(PYTHON_READY)
	$(PYTHON) -m flugmid wiring --spec $(SPEC) --netlist $(EXTRACTED) --work $(BUILD)/wiring

# the trim code of every corner at the test condition, on the R and C netlist
calibration: extracted | $(PYTHON_READY)
	$(PYTHON) -m flugmid calibrate --spec $(SPEC) --netlist $(EXTRACTED) --work $(BUILD)/calibrate \
		--out $(CALIBRATION)

# Sign-off, its run table, the check of the slope rows' point, the input wiring check and
# the calibration table run even after a failed unit test, so CI shows them all. A failed build skips them, because
# they would only judge stale or missing files.
test: $(PYTHON_READY) $(TABLES)
	@status=0; \
	FLUGMID_TABLES=$(GMID) $(PYTHON) -m pytest -q tests || status=1; \
	if $(MAKE) --no-print-directory netlist layout ring latchup benches; then \
		signoff run signoff/osi_lna.toml || status=1; \
		$(PYTHON) study/run_table.py build/signoff/osi_lna || status=1; \
		$(PYTHON) study/slope_point.py || status=1; \
		$(MAKE) --no-print-directory wiring calibration || status=1; \
		echo "figures of every row: build/signoff/osi_lna/spec/table.md"; \
	else \
		status=1; \
	fi; \
	exit $$status

venv: $(VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	@touch $@

clean:
	rm -rf $(BUILD)
