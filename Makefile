# cumbias build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CUMBIAS := $(VENV)/bin/cumbias
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
TEMPLATES := $(wildcard src/cumbias/templates/*.j2)
SOURCES := $(wildcard src/cumbias/*.py src/cumbias/blocks/*.py)

.PHONY: all venv netlists designs design accuracy bench cells layouts check-layout symbols views lut check test signoff crossings datasheet clean
.SECONDARY:

all: venv netlists designs layouts build/model/cumbias_amp.osdi

# Python environment, with cumbias installed from src in development mode and its command from the
# entry point in pyproject.toml. The venv's own setuptools does it, because pip's editable install
# would fetch wheel, which cumbias does not import.
venv: $(VENV)/ready
$(VENV)/ready: pyproject.toml setup.py
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check "jinja2>=3.1" "klayout>=0.30" "matplotlib>=3.8" "numpy>=1.24" "pytest>=8"
	$(PY) -W ignore setup.py --quiet develop --no-deps > /dev/null
	touch $@

# Netlists rendered apart, for the rebuilt check against cells/
netlists: build/rebuilt/cells/cumbias_ref.spice
build/rebuilt/cells/cumbias_ref.spice: design/bias.toml design/opamp.toml design/dist.toml signoff/cumbias.limits.toml $(TEMPLATES) $(SOURCES) $(VENV)/ready
	$(CUMBIAS) netlist --root build/rebuilt
	$(CUMBIAS) symbols --root build/rebuilt
	$(CUMBIAS) model --root build/rebuilt

# Sized designs rebuilt apart, for the rebuilt check against design/
designs: build/rebuilt/design/bias.toml build/rebuilt/design/opamp.toml build/rebuilt/design/dist.toml
build/rebuilt/design/bias.toml: $(TEMPLATES) $(SOURCES) signoff/cumbias.limits.toml $(VENV)/ready
	$(CUMBIAS) size bias --tc-window 0:120 --out $@
build/rebuilt/design/opamp.toml: spec/opamp_hv33.toml design/bias.toml $(TEMPLATES) $(SOURCES) signoff/cumbias.limits.toml $(VENV)/ready
	$(CUMBIAS) size opamp --spec spec/opamp_hv33.toml --out $@ --cells build/sized/cells
build/rebuilt/design/dist.toml: spec/dist_hv33.toml design/bias.toml $(TEMPLATES) $(SOURCES) signoff/cumbias.limits.toml $(VENV)/ready
	$(CUMBIAS) size dist --spec spec/dist_hv33.toml --out $@ --cells build/sized/cells

# Committed designs and their netlists, after a change of a sizer or a spec
design: $(VENV)/ready
	$(CUMBIAS) size bias --tc-window 0:120
	$(CUMBIAS) size opamp --spec spec/opamp_hv33.toml
	$(CUMBIAS) size dist --spec spec/dist_hv33.toml

# Predictions against the schematic; a miss is printed, listed and does not stop the run
accuracy: $(VENV)/ready build/gds/cumbias_amp.gds build/model/cumbias_amp.osdi
	$(CUMBIAS) accuracy bias
	$(CUMBIAS) accuracy opamp
	$(CUMBIAS) accuracy dist
	$(CUMBIAS) accuracy model

# Amplifier benches on the schematic, in the form that CI runs
bench: $(VENV)/ready
	$(CUMBIAS) bench opamp --short

# Committed netlists, after a change of design or template
cells: $(VENV)/ready
	$(CUMBIAS) netlist

# Layouts, their LEF abstracts and the project's own layout checks
LAID_OUT := cumbias_ref cumbias_opamp cumbias_amp cumbias_dist
CENTRED := cumbias_ref cumbias_opamp cumbias_amp
LAYOUT_CHECKS := $(LAID_OUT:%=build/checks/%.rings) $(CENTRED:%=build/checks/%.centroid)
layouts: $(LAID_OUT:%=build/gds/%.gds) $(LAID_OUT:%=build/lef/%.lef) $(LAYOUT_CHECKS)
check-layout: $(LAYOUT_CHECKS)
build/layout/%.tcl: cells/%.spice $(SOURCES) $(VENV)/ready
	$(CUMBIAS) layout $*
build/gds/%.gds: build/layout/%.tcl
	mkdir -p build/gds build/magic
	cd build/magic && $(MAGIC) ../layout/$*.tcl > $*.magic.out 2>&1 || (tail -20 $*.magic.out; false)
	grep -q "^layout: wrote" build/magic/$*.magic.out || (tail -20 build/magic/$*.magic.out; false)
	$(CUMBIAS) gdsfix build/magic/$*.gds $@
build/lef/%.lef: build/gds/%.gds
	mkdir -p build/lef
	(echo "# $* abstract, written by Magic's lef write in build/layout/$*.tcl"; cat build/magic/$*.lef) > $@
build/checks/%.rings: build/gds/%.gds
	mkdir -p build/checks
	$(CUMBIAS) rings $< > $@.out || (cat $@.out; false)
	cat $@.out && mv $@.out $@
build/checks/%.centroid: build/gds/%.gds
	mkdir -p build/checks
	$(CUMBIAS) centroid $< > $@.out || (cat $@.out; false)
	cat $@.out && mv $@.out $@

# Behavioural model; OpenVAF tunes for the build machine's own CPU unless told otherwise
build/model/cumbias_amp.osdi: veriloga/cumbias_amp.va
	mkdir -p build/model
	openvaf --target_cpu generic $< -o $@

# Committed xschem symbols, after a change of a cell's ports
symbols: $(VENV)/ready
	$(CUMBIAS) symbols

# Committed views, after a change of layout or of a cell's ports
views: layouts build/model/cumbias_amp.osdi
	$(CUMBIAS) views

# Committed gm/ID tables, after a change of kit or sweep
lut: $(VENV)/ready
	$(CUMBIAS) lut --dev sg13_hv_nmos --l 0.45,1,2,4,8 --commit
	$(CUMBIAS) lut --dev sg13_hv_pmos --l 0.4,1,2 --commit

# Tests, then sign-off, each stage timed
check:
	@for stage in all test accuracy signoff; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$stage || exit 1; \
		echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

# One line per test as it runs, failures in full, and the printed figures of every test in build/test/figures.txt
test: $(VENV)/ready build/gds/cumbias_ref.gds
	$(PY) -m pytest -v -p no:cacheprovider
	@echo "test: the figures that each test printed are in build/test/figures.txt"

signoff:
	signoff run signoff/cumbias.toml

# Crossing study outside CI: the shortest bench of each block at slow and cold, fast and hot, and the
# passives against the transistors, each at 2.97 V, 3.3 V and 3.63 V, and tt at both supply ends
CROSSING_BENCHES := iref startup loop step dist
crossings: layouts
	signoff sim study/crossings.toml $(CROSSING_BENCHES) --samples 0 --at temp=0 --out build/crossings/cold \
		--corner ss_rhigh,ss_rlow,ss_rhigh_low,ss_rlow_low,ss_rhigh_high,ss_rlow_high,ff_rhigh,ff_rhigh_low,ff_rhigh_high
	signoff sim study/crossings.toml $(CROSSING_BENCHES) --samples 0 --at temp=120 --out build/crossings/hot \
		--corner ff_rhigh,ff_rlow,ff_rhigh_low,ff_rlow_low,ff_rhigh_high,ff_rlow_high,ss_rlow,ss_rlow_low,ss_rlow_high
	signoff sim study/crossings.toml $(CROSSING_BENCHES) --samples 0 --at temp=27 --out build/crossings/typical \
		--corner tt_low,tt_high

# Datasheet from the last full sign-off run, on a committed work tree
datasheet: $(VENV)/ready
	$(CUMBIAS) datasheet --run build/signoff/cumbias --out doc/datasheet.md

clean:
	rm -rf build src/cumbias.egg-info
