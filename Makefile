# ------------------------------------------------------------------------------
# Makefile
# Builds the kits' cells and runs the tests and sign-off.
# ------------------------------------------------------------------------------

SHELL   := bash
PYTHON  := .venv/bin/python
KITS    := sky130
TOOLS   := magic netgen klayout ngspice signoff
RINGED  := meksc_mim_6x6 meksc_mim_12x12 meksc_guard_ring meksc_tree_pump
TRIMMED := meksc_tree_pump
CONFIG  := signoff/tree_pump_sky130_ci.toml
STUDY   := signoff/tree_pump_sky130_crossings.toml
JOBS    ?= 2

# The crossings study takes the three CI corners and both passives crossings
CROSSING_CORNERS := tt,ss_cold,ff_hot,ss_cold_low,ff_hot_high
comma            := ,
STUDY_OUT        ?= build/study

# check-trim reads Magic's extraction of the converter, which signoff writes
TRIM_NETLIST := build/extracted/meksc_tree_pump.spice

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all tools venv build check-rings check-trim test study-crossings check-study-crossings clean
.DELETE_ON_ERROR:

all: tools build

# ------------------------------------------------------------------------------
# Tools and kits
# ------------------------------------------------------------------------------

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool > /dev/null || { echo "make: missing tool: $$tool is not on PATH"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A/libs.tech" || { echo "make: missing PDK: sky130A is not under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# ------------------------------------------------------------------------------
# Virtual environment
# ------------------------------------------------------------------------------

venv: .venv/meksc.stamp

# The stamp is written last, so an install that broke off is redone.
.venv/meksc.stamp: pyproject.toml
	rm -f $@
	test -x $(PYTHON) || python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Layouts and netlists
# ------------------------------------------------------------------------------

build: | .venv/meksc.stamp
	@for kit in $(KITS); do \
	  $(PYTHON) -m meksc.build --kit $$kit --out build/$$kit || exit 1; \
	done

check-rings: | .venv/meksc.stamp
	@status=0; for cell in $(RINGED); do \
	  $(PYTHON) -m meksc.checks.rings build/sky130/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

check-trim: | .venv/meksc.stamp
	@signoff extract $(CONFIG) $(TRIMMED) > /dev/null || { echo "make: extraction of $(TRIMMED) failed"; exit 2; }
	@status=0; for cell in $(TRIMMED); do \
	  $(PYTHON) -m meksc.checks.trim_weight $(TRIM_NETLIST) $$cell || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(MAKE) --no-print-directory check-rings
	$(MAKE) --no-print-directory check-trim
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

# ------------------------------------------------------------------------------
# Studies, outside CI
# ------------------------------------------------------------------------------

# signoff sim exits 1 when a row misses, which the extracted crossings do
# today, so the target fails only on a corner that printed no figure
study-crossings: all
	@mkdir -p $(STUDY_OUT)
	-signoff sim $(STUDY) load trim --corner $(CROSSING_CORNERS) --samples 0 --schematic -j $(JOBS) \
	  --out $(STUDY_OUT)/crossings_schematic | tee $(STUDY_OUT)/crossings_schematic.txt
	-signoff sim $(STUDY) load trim --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
	  --out $(STUDY_OUT)/crossings_extracted | tee $(STUDY_OUT)/crossings_extracted.txt
	@$(MAKE) --no-print-directory check-study-crossings

check-study-crossings:
	@status=0; for view in schematic extracted; do \
	  for corner in $(subst $(comma), ,$(CROSSING_CORNERS)); do \
	    grep -q "^load $$corner: .*rout_kohm=" $(STUDY_OUT)/crossings_$$view.txt \
	      || { echo "make: no rout_kohm at $$corner on the $$view"; status=1; }; \
	    grep -q "^trim $$corner: code=.*vout_20u=" $(STUDY_OUT)/crossings_$$view.txt \
	      || { echo "make: no calibrated code at $$corner on the $$view"; status=1; }; \
	  done; \
	done; exit $$status

clean:
	rm -rf build
