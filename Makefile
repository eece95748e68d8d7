# ------------------------------------------------------------------------------
# Makefile
# Builds the kits' cells and runs the tests and sign-off.
# ------------------------------------------------------------------------------

SHELL   := bash
PYTHON  := .venv/bin/python
KITS    := sky130 sg13g2
TOOLS   := magic netgen klayout ngspice signoff
TRIMMED := meksc_tree_pump
CONFIG  := signoff/tree_pump_sky130_ci.toml
CONFIGS := signoff/tree_pump_sky130_ci.toml signoff/tree_pump_sg13g2_ci.toml
STUDY   := signoff/tree_pump_sky130_crossings.toml
JOBS    ?= 2

# Cells of each kit that the ring check and the kit's own LVS judge
RINGED_sky130  := meksc_mim_6x6 meksc_mim_12x12 meksc_guard_ring meksc_tree_pump
RINGED_sg13g2  := meksc_mim_6x6 meksc_mim_12x12 meksc_guard_ring
KIT_LVS_CELLS  := meksc_switch meksc_switch_hv meksc_guard_ring meksc_mim_6x6 meksc_mim_12x12 meksc_reservoir
PDK_sky130     := sky130A
PDK_sg13g2     := ihp-sg13g2

# The crossings study takes the three CI corners and both passives crossings
CROSSING_CORNERS := tt,ss_cold,ff_hot,ss_cold_low,ff_hot_high
comma            := ,
STUDY_OUT        ?= build/study

# check-trim reads Magic's extraction of the SKY130 converter, which signoff
# writes, and the SG13G2 schematic, as that kit has no converter layout yet.
# A TRIM_NETLIST given on the command line is checked alone as it stands,
# with the models of the first kit in KITS, and nothing is extracted.
TRIM_NETLIST_sky130 := build/extracted/meksc_tree_pump.spice
TRIM_NETLIST_sg13g2 := build/sg13g2/spice/meksc_tree_pump.spice
TRIM_NETLIST        := $(TRIM_NETLIST_sky130)

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all tools venv build check-rings check-trim check-kit-lvs check-reservoir check-sizing test study-crossings check-study-crossings \
        study-wiring check-study-wiring study-power study-power-sg13g2 study-crossings-sg13g2 study-settling picture clean
.DELETE_ON_ERROR:

all: tools build

# ------------------------------------------------------------------------------
# Tools and kits
# ------------------------------------------------------------------------------

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool > /dev/null || { echo "make: missing tool: $$tool is not on PATH"; exit 1; }; \
	done
	@$(foreach kit,$(KITS),test -d "$(PDK_ROOT)/$(PDK_$(kit))/libs.tech" \
	  || { echo "make: missing PDK: $(PDK_$(kit)) is not under PDK_ROOT=$(PDK_ROOT)"; exit 1; };)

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
	@status=0; \
	$(foreach kit,$(KITS),for cell in $(RINGED_$(kit)); do \
	  $(PYTHON) -m meksc.checks.rings --kit $(kit) build/$(kit)/gds/$$cell.gds $$cell || status=1; \
	done;) exit $$status

# The kit's own KLayout LVS deck on every SG13G2 cell, one run folder each
check-kit-lvs: | .venv/meksc.stamp
	@status=0; for cell in $(KIT_LVS_CELLS); do \
	  $(PYTHON) -m meksc.checks.kit_lvs build/sg13g2/gds/$$cell.gds build/sg13g2/spice/$$cell.spice $$cell \
	    --run-dir build/kit_lvs/$$cell || status=1; \
	done; exit $$status

# The reservoir's AC capacitance on its extracted netlist against the hand
# figure. signoff extract writes build/extracted for either kit, so each
# extraction is copied into its kit's folder before the next one.
check-reservoir: | .venv/meksc.stamp
	@status=0; \
	$(foreach kit,$(KITS),signoff extract signoff/tree_pump_$(kit)_ci.toml meksc_reservoir > /dev/null \
	  || { echo "make: extraction of meksc_reservoir on $(kit) failed"; exit 2; }; \
	mkdir -p build/$(kit)/extracted; \
	cp build/extracted/meksc_reservoir.spice build/$(kit)/extracted/meksc_reservoir.spice; \
	$(PYTHON) -m meksc.checks.reservoir build/$(kit)/extracted/meksc_reservoir.spice --kit $(kit) \
	  --out build/reservoir/$(kit) || status=1;) exit $$status

check-trim: | .venv/meksc.stamp
ifeq ($(origin TRIM_NETLIST),file)
ifneq ($(filter sky130,$(KITS)),)
	@signoff extract $(CONFIG) $(TRIMMED) > /dev/null || { echo "make: extraction of $(TRIMMED) failed"; exit 2; }
endif
	@status=0; \
	$(foreach kit,$(KITS),for cell in $(TRIMMED); do \
	  $(PYTHON) -m meksc.checks.trim_weight $(TRIM_NETLIST_$(kit)) $$cell --kit $(kit) || status=1; \
	done;) exit $$status
else
	@status=0; for cell in $(TRIMMED); do \
	  $(PYTHON) -m meksc.checks.trim_weight $(TRIM_NETLIST) $$cell --kit $(firstword $(KITS)) || status=1; \
	done; exit $$status
endif

# The named switch sizes of each kit's converter against the sizing that
# its flying capacitance and crossings give
check-sizing: | .venv/meksc.stamp
	@mkdir -p build/sizing
	@status=0; for kit in $(KITS); do \
	  $(PYTHON) -m meksc.studies.sizing --kit $$kit --out build/sizing/$$kit.md || status=1; \
	done; exit $$status

# Floorplan picture of the converter, drawn from the built GDS
picture: all
	$(PYTHON) -m meksc.layout.picture build/sky130/gds/meksc_tree_pump.gds meksc_tree_pump build/sky130/meksc_tree_pump.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Sign-off runs on one configuration after the other, each on every core.
# Run side by side with each other or with pytest, four ngspice runs shared
# two cores and took about half as long again in all.
test: all
	$(MAKE) --no-print-directory check-rings
	$(MAKE) --no-print-directory check-trim
	$(MAKE) --no-print-directory check-kit-lvs
	$(MAKE) --no-print-directory check-reservoir
	$(PYTHON) -m pytest -q --durations=10
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config | tee build/signoff_$$name.log; \
	  tail -n 1 build/signoff_$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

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

# The SG13G2 crossings on the converter's schematic, until its layout exists
SG13G2_STUDY     := signoff/tree_pump_sg13g2_crossings.toml
SG13G2_CROSSINGS := ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs

study-crossings-sg13g2: all
	@mkdir -p $(STUDY_OUT)
	-signoff sim $(SG13G2_STUDY) load trim --corner $(SG13G2_CROSSINGS) --samples 0 --schematic -j $(JOBS) \
	  --out $(STUDY_OUT)/sg13g2_crossings | tee $(STUDY_OUT)/sg13g2_crossings.txt
	@status=0; for corner in $(subst $(comma), ,$(SG13G2_CROSSINGS)); do \
	  grep -q "^load $$corner: .*rout_kohm=" $(STUDY_OUT)/sg13g2_crossings.txt \
	    || { echo "make: no rout_kohm at $$corner"; status=1; }; \
	  grep -q "^trim $$corner: code=.*vout_20u=" $(STUDY_OUT)/sg13g2_crossings.txt \
	    || { echo "make: no calibrated code at $$corner"; status=1; }; \
	done; exit $$status

check-study-crossings:
	@status=0; for view in schematic extracted; do \
	  for corner in $(subst $(comma), ,$(CROSSING_CORNERS)); do \
	    grep -q "^load $$corner: .*rout_kohm=" $(STUDY_OUT)/crossings_$$view.txt \
	      || { echo "make: no rout_kohm at $$corner on the $$view"; status=1; }; \
	    grep -q "^trim $$corner: code=.*vout_20u=" $(STUDY_OUT)/crossings_$$view.txt \
	      || { echo "make: no calibrated code at $$corner on the $$view"; status=1; }; \
	  done; \
	done; exit $$status

# The wiring study reads Magic's extractions of the converter and the
# reservoir, and takes one trim point for each class of wiring capacitance
WIRING_CLASSES   := none all logic plates trim bottom_vss bottom_top
WIRING_CELLS     := meksc_tree_pump meksc_reservoir
WIRING_RESERVOIR := build/extracted/meksc_reservoir.spice
WIRING_CODE      ?= 4
WIRING_POINT      = $(PYTHON) -m meksc.studies.wiring $(TRIM_NETLIST) {} --code $(WIRING_CODE) \
                    --reservoir $(WIRING_RESERVOIR) --out $(STUDY_OUT)/wiring/{}

# Each class prints one line, and a class that failed prints its cause instead
study-wiring: all
	@signoff extract $(CONFIG) $(WIRING_CELLS) > /dev/null || { echo "make: extraction of $(WIRING_CELLS) failed"; exit 2; }
	@mkdir -p $(STUDY_OUT)/wiring
	-@printf '%s\n' $(WIRING_CLASSES) | xargs -P $(JOBS) -I{} $(SHELL) -c '$(WIRING_POINT) > $(STUDY_OUT)/wiring/{}.txt 2>&1'
	@for class in $(WIRING_CLASSES); do cat $(STUDY_OUT)/wiring/$$class.txt; done | tee $(STUDY_OUT)/wiring.txt
	@$(MAKE) --no-print-directory check-study-wiring

check-study-wiring:
	@status=0; for class in $(WIRING_CLASSES); do \
	  grep -q "^wiring $$class: .*eta_pct=" $(STUDY_OUT)/wiring.txt \
	    || { echo "make: no efficiency for class $$class"; status=1; }; \
	done; exit $$status

# Static supply current at ff_hot, the running shares at tt, and the gap at
# the three CI corners with three samples each, all on the schematic
study-power: all
	@mkdir -p $(STUDY_OUT)
	$(PYTHON) -m meksc.studies.leakage build/sky130/spice/meksc_tree_pump.spice --corner ff_hot \
	  --out $(STUDY_OUT)/leakage | tee $(STUDY_OUT)/leakage.txt
	$(PYTHON) -m meksc.studies.leakage build/sky130/spice/meksc_tree_pump.spice --corner tt --running \
	  --code 3 --out $(STUDY_OUT)/running | tee $(STUDY_OUT)/running.txt
	$(PYTHON) -m meksc.studies.gap --corner tt,ss_cold,ff_hot --samples 3 --jobs $(JOBS) \
	  --out $(STUDY_OUT)/gap | tee $(STUDY_OUT)/gap.txt

# The same studies on the SG13G2 schematic, where the static current of VHI
# is what its loads draw with VHI held at its running level, and the running
# shares are taken at code 5, the calibrated code at tt. A study that
# misses a line still prints its figures, so the target fails only where a
# figure or a point is missing.
SG13G2_OUT       := $(STUDY_OUT)/sg13g2
SG13G2_CONVERTER := build/sg13g2/spice/meksc_tree_pump.spice

study-power-sg13g2: all
	@mkdir -p $(SG13G2_OUT)
	$(PYTHON) -m meksc.studies.leakage $(SG13G2_CONVERTER) --kit sg13g2 --corner ff_hot \
	  --out $(SG13G2_OUT)/leakage | tee $(SG13G2_OUT)/leakage.txt
	$(PYTHON) -m meksc.studies.leakage $(SG13G2_CONVERTER) --kit sg13g2 --corner tt --running \
	  --code 5 --out $(SG13G2_OUT)/running | tee $(SG13G2_OUT)/running.txt
	$(PYTHON) -m meksc.studies.gap --kit sg13g2 --config signoff/tree_pump_sg13g2_ci.toml \
	  --corner tt,ss_cold,ff_hot --samples 3 --jobs $(JOBS) --out $(SG13G2_OUT)/gap | tee $(SG13G2_OUT)/gap.txt
	@status=0; \
	for figure in leakage:idd_static_ua leakage:ihi_static_ua running:idd_running_ua running:ihi_running_ua; do \
	  grep -q "^$${figure#*:} = " $(SG13G2_OUT)/$${figure%%:*}.txt \
	    || { echo "make: no $${figure#*:} in $(SG13G2_OUT)/$${figure%%:*}.txt"; status=1; }; \
	done; \
	grep -q "^least gap_ns = " $(SG13G2_OUT)/gap.txt || { echo "make: no least gap in $(SG13G2_OUT)/gap.txt"; status=1; }; \
	! grep -q " failed, " $(SG13G2_OUT)/gap.txt || { echo "make: a gap point failed, see $(SG13G2_OUT)/gap.txt"; status=1; }; \
	exit $$status

# The trim search against a walk over all sixteen codes, and the trim
# bench's points each run on for 40 us, on the extracted converter at tt.
# Their outputs are the committed cases tests/cases/study_walk_tt.txt and
# study_long_tt.txt.
SETTLING_STUDIES := walk long

study-settling: all
	@signoff extract $(CONFIG) $(WIRING_CELLS) > /dev/null || { echo "make: extraction of $(WIRING_CELLS) failed"; exit 2; }
	@mkdir -p $(STUDY_OUT)/settling
	@printf '%s\n' $(SETTLING_STUDIES) | xargs -P $(JOBS) -I{} $(SHELL) -c \
	  '$(PYTHON) -m meksc.studies.settling {} --out $(STUDY_OUT)/settling > $(STUDY_OUT)/settling/{}.txt'
	$(PYTHON) -m meksc.studies.settling judge --case $(STUDY_OUT)/settling/walk.txt $(STUDY_OUT)/settling/long.txt

clean:
	rm -rf build
