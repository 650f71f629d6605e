SHELL := /bin/bash
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
SOURCES := $(wildcard tcl/glacialtick/*.tcl) cells/sweep.tcl cells/build.tcl
CELLS := $(shell sed -n 's/^ *"\(gt_[A-Za-z0-9_]*\)",*$$/\1/p' signoff/prims.toml)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

ADJUNCT := build/models/card_adjunct.spice

.PHONY: all cells geometry test signoff cardview analysis analysis-check gap formula-card pairs startup-long trim-long \
	accuracy cold-start own-checks characterise check clean review

all: geometry signoff own-checks

# LAYOUTS AND NETLISTS
cells: build/cells/built

build/cells/built: $(SOURCES) signoff/prims.toml
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	rm -rf build/cells
	mkdir -p build/cells
	$(MAGIC) cells/build.tcl < /dev/null > build/cells/magic.log 2>&1 || { tail -20 build/cells/magic.log; exit 1; }
	@for cell in $(CELLS); do \
	    test -s build/cells/$$cell.mag -a -s build/cells/$$cell.spice || { echo "cell $$cell was not built"; exit 1; }; \
	done
	@echo "$(words $(CELLS)) cells built"
	touch $@

# GEOMETRY CHECK
geometry: cells
	rm -rf build/geometry
	$(MAGIC) tools/geometry_extract.tcl < /dev/null > build/geometry.log 2>&1 || { tail -20 build/geometry.log; exit 1; }
	@mkdir -p build/verdicts
	set -o pipefail; tclsh tools/geometry.tcl build/geometry | tee build/verdicts/geometry.txt

# TESTS AND SIGN-OFF
# The array tests read the built cells
test: cells
	@mkdir -p build/verdicts
	set -o pipefail; tclsh tests/all.tcl | tee build/verdicts/test.txt

# Each configuration whole; OPEN passes here, FAIL and ERROR stop
signoff: cells
	@mkdir -p build/verdicts
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config | tee build/verdicts/$$name.txt; \
	    status=$${PIPESTATUS[0]}; \
	    verdict=$$(tail -n 1 build/verdicts/$$name.txt); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "$$config: $$verdict (exit $$status)"; exit 1 ;; \
	    esac; \
	    test $$status -eq 0 || { echo "$$config: signoff exited $$status"; exit 1; }; \
	done

# CARD VIEW
# The adjunct is made from the kit's cards at build time and never committed
$(ADJUNCT): analysis/resmodel.tcl
	tclsh analysis/resmodel.tcl adjunct $@

# Reruns signoff's string runs and the oscillator's drift runs with the kit's resistors in the card view
cardview: $(ADJUNCT)
	@mkdir -p build/verdicts
	set -o pipefail; tclsh tools/cardview.tcl signoff/prims.toml resstring | tee build/verdicts/cardview.txt
	set -o pipefail; tclsh tools/cardview.tcl signoff/rosc.toml drift | tee build/verdicts/cardview_rosc.txt

# HAND ANALYSIS
# Writes blocks/gt_rosc/parameters.tcl and doc/rosc_analysis.md into the tree
analysis:
	tclsh analysis/rosc.tcl

# The committed outputs must equal what the cards and the runs give now
analysis-check:
	@mkdir -p build/verdicts
	rm -rf build/analysis/out
	@tclsh analysis/rosc.tcl --output build/analysis/out || { echo "analysis: the run failed" | tee build/verdicts/analysis.txt; exit 1; }
	@for file in blocks/gt_rosc/parameters.tcl doc/rosc_analysis.md; do \
	    diff -u $$file build/analysis/out/$$file || { echo "analysis: $$file differs from a fresh run, see make analysis" | tee build/verdicts/analysis.txt; exit 1; }; \
	done
	@echo "analysis: blocks/gt_rosc/parameters.tcl and doc/rosc_analysis.md match a fresh run" | tee build/verdicts/analysis.txt

# OSCILLATOR OWN CHECKS
ROSC_CORNERS := $(shell awk '/^\[\[corner\]\]/ { wanted = 1; next } wanted && $$1 == "name" { gsub(/"/, "", $$3); print $$3; wanted = 0 }' signoff/rosc.limits.toml)
ROSC_SIM := build/signoff/rosc.sim

# The drift bench must land within the hand analysis's stated error, in signoff's runs and in the card view
gap: cardview
	@mkdir -p build/verdicts
	set -o pipefail; { tclsh tools/analysis_gap.tcl build/signoff/rosc/spec/drift $(ROSC_CORNERS) && \
	    tclsh tools/analysis_gap.tcl build/cardview/rosc/drift $(ROSC_CORNERS); } | tee build/verdicts/gap.txt

# formula_match in the card view, from the trimmed part of each card-view drift run
formula-card: cardview
	@mkdir -p build/verdicts
	set -o pipefail; tclsh tools/formula_card.tcl build/cardview/rosc/drift $(ROSC_CORNERS) | tee build/verdicts/formula-card.txt

# Finding 2: the drift after a calibration at 27 and 85 C against one at -40 and 85 C, in the card view
pairs: cardview
	@mkdir -p build/studies
	set -o pipefail; tclsh tools/calibration_pairs.tcl | tee build/studies/pairs.txt

# Case S2: the startup bench's long form at the corners that start slowest and fastest, one target each so that
# the two lanes of own-checks can share them. Each has a folder of its own, since signoff empties its folder first.
STARTUP_LONG := sf_hl ff_ll

startup-long-%:
	@mkdir -p build/verdicts
	@rm -f build/verdicts/startup-long-$*.txt
	signoff sim signoff/rosc.toml startup --corner $* --schematic --at form=1 -j 1 --out build/signoff/rosc.startup-long-$* \
	    | tee build/verdicts/startup-long-$*.txt
	@log=build/signoff/rosc.startup-long-$*/spec/startup/$*_form_1.0/command.log; \
	count=$$(grep -cE '^(slow_settle_ms|dip_settle_us) = [0-9.]+$$' $$log || true); \
	test "$$count" -eq 4 || { echo "startup-long: $* settled in $$count of 4 cases, see $$log" | tee -a build/verdicts/startup-long-$*.txt; exit 1; }; \
	echo "startup-long: $* settled in 4 of 4 cases" | tee -a build/verdicts/startup-long-$*.txt

startup-long: $(addprefix startup-long-,$(STARTUP_LONG))
	@echo "startup-long: every case started and settled at $(STARTUP_LONG)" | tee build/verdicts/startup-long.txt

# The trim bench's long form at tt: every CTRIM code at the calibrated TC code, and the calibration's code within one code of the best
trim-long:
	@mkdir -p build/verdicts
	@rm -f build/verdicts/trim-long.txt
	signoff sim signoff/rosc.toml trim --corner tt --schematic --samples 0 --at form=1 | tee build/verdicts/trim-long.txt
	@log=$(ROSC_SIM).trim/spec/trim/tt_form_1.0/command.log; \
	distance=$$(sed -n 's/^calibration_distance_lsb = \([0-9][0-9]*\)$$/\1/p' $$log); \
	test -n "$$distance" || { echo "trim-long: the sweep printed no distance, see $$log" | tee -a build/verdicts/trim-long.txt; exit 1; }; \
	test "$$distance" -le 1 || { echo "trim-long: the calibration's CTRIM code is $$distance codes from the sweep's best, see $$log" | tee -a build/verdicts/trim-long.txt; exit 1; }; \
	echo "trim-long: the calibration's CTRIM code is $$distance codes from the sweep's best at tt" | tee -a build/verdicts/trim-long.txt

# The calibration's readings against a plain transient of the same codes from a supply ramp, at the corners of the
# highest and lowest untrimmed frequency and at tt
ACCURACY := tt ss_ll ff_hh

accuracy:
	@mkdir -p build/verdicts
	@rm -f build/verdicts/accuracy.txt
	signoff sim signoff/rosc.toml trim --corner $(shell echo $(ACCURACY) | tr " " ,) --schematic --samples 0 --at form=2 -j 1 \
	    --out build/signoff/rosc.accuracy | tee build/verdicts/accuracy.txt
	set -o pipefail; tclsh tools/reading_accuracy.tcl build/signoff/rosc.accuracy/spec/trim $(addsuffix _form_2.0,$(ACCURACY)) \
	    | tee -a build/verdicts/accuracy.txt

# The draws in which a res_xhigh_po body overflowed and voided a sample: seed 60611 sample 14 at a TC code change,
# and seed 81437 sample 38 after a start state that the coarse power-up left false. Every one of the first 14
# samples of the first draw must trim. Sample 38 of the second runs alone from the nominal tt run's folder, whose
# header takes the sample's seed, which gives ngspice the same mismatch draw as signoff's run of that sample.
COLD_START := build/signoff/rosc.cold-start
COLD_SAMPLE := 814370038

cold-start:
	@mkdir -p build/verdicts
	@rm -f build/verdicts/cold-start.txt
	signoff sim signoff/rosc.toml trim --corner tt --schematic --samples 14 --seed 60611 -j 1 --out $(COLD_START) \
	    | tee build/verdicts/cold-start.txt
	@log=$(COLD_START)/spec/trim/tt_sample_606110014/command.log; \
	test -s $$log || { echo "cold-start: sample 14 left no log" | tee -a build/verdicts/cold-start.txt; exit 1; }; \
	! grep -q "not measured\|runs failed" build/verdicts/cold-start.txt || \
	    { echo "cold-start: a sample gave no figure, see $(COLD_START)" | tee -a build/verdicts/cold-start.txt; exit 1; }; \
	grep -qE '^row mc_trimmed, met on the schematic: .*; 14 values' build/verdicts/cold-start.txt || \
	    { echo "cold-start: mc_trimmed does not hold in all 14 samples" | tee -a build/verdicts/cold-start.txt; exit 1; }; \
	echo "cold-start: all 14 samples trim, sample 14 at $$(grep '^freq_err_pct' $$log)" | tee -a build/verdicts/cold-start.txt
	set -o pipefail; tclsh tools/sample_rerun.tcl signoff/rosc.toml trim tt $(COLD_SAMPLE) $(COLD_START)-$(COLD_SAMPLE) \
	    | tee -a build/verdicts/cold-start.txt || \
	    { echo "cold-start: sample $(COLD_SAMPLE) did not trim, see $(COLD_START)-$(COLD_SAMPLE)" | tee -a build/verdicts/cold-start.txt; exit 1; }
	@echo "cold-start: all 14 samples of seed 60611 and sample $(COLD_SAMPLE) trim" | tee -a build/verdicts/cold-start.txt

# Each lane runs one simulation at a time, so two lanes fill a two-core machine. The longest come first, and -k
# runs every check even after one fails. make starts a target whose prerequisite it still has to build only after
# the targets behind it, so check builds the adjunct beforehand, or the card-view reruns would come last and run
# alone.
own-checks: trim-long startup-long cold-start cardview accuracy analysis-check gap formula-card

# Studies that show a finding once and gate no row. Their figures are in doc/rosc_calibration.md.
characterise: pairs

# The tests and the geometry check share the cores with sign-off once the cells are built
check: cells
	$(MAKE) --no-print-directory -j2 test geometry signoff $(ADJUNCT)
	$(MAKE) --no-print-directory -k -j2 own-checks

clean:
	rm -rf build

# REVIEW RUNS
# Operating points behind the cases and findings in doc/design_review.rst
REVIEW_DIODE := fs,85 tt,27 sf,-40 ss,-40

review:
	@mkdir -p build/review
	@for point in $(REVIEW_DIODE); do \
	    corner=$${point%,*}; temp=$${point#*,}; \
	    sed -e "s|@PDK_ROOT@|$(PDK_ROOT)|" -e "s|@CORNER@|$$corner|" -e "s|@TEMP@|$$temp|" \
	        benches/review/lvt_diode.sp > build/review/lvt_diode_$$corner.sp; \
	    (cd build/review && ngspice -b lvt_diode_$$corner.sp > lvt_diode_$$corner.out 2>&1) || exit 1; \
	    echo "lvt diode $$corner $$temp C: $$(grep '^vsg' build/review/lvt_diode_$$corner.out)"; \
	done
	@for deck in pnp_vbe pd_taps xpo_temperature; do \
	    sed -e "s|@PDK_ROOT@|$(PDK_ROOT)|" benches/review/$$deck.sp > build/review/$$deck.sp; \
	    (cd build/review && ngspice -b $$deck.sp > $$deck.out 2>&1) || exit 1; \
	done
	@grep -h '^vbe at\|^p+ tap error\|^xhigh_po at' build/review/pnp_vbe.out build/review/pd_taps.out build/review/xpo_temperature.out
