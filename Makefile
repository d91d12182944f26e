# ============================================================================
# Makefile  Regata build, benches and checks
# ============================================================================

BLOCKS  := integrator1 integrator2 comparator dac bias trim_driver
CONFIGS := signoff/regata.toml signoff/integrator1.toml
CONFIG  ?= signoff/regata.toml
BENCH   ?= tracking
CORNER  ?= tt
CORNERS := tt slow_cold fast_hot
PYTHON  ?= python3

# clocks of the swing and overload runs: 10.24 before the window's settling
# clocks, 64 settling, 2048 in the window, and a few to spare
RUN_CLOCKS := 2130

export PDK := ihp-sg13g2

.PHONY: all netlists sim main check test signoff extra step-ideal coefficients clean
.SECONDEXPANSION:

all: netlists

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlists: $(BLOCKS:%=build/netlist/%.spice) build/clock/tracking.inc

build/netlist/%.spice: scripts/netlist.sh $$(wildcard spice/%.spice) $$(wildcard xschem/%/*.sch)
	scripts/netlist.sh $*

# the whole-modulator decks' clocks, every vertex written out
build/clock/tracking.inc: scripts/clock.py
	mkdir -p build/clock
	$(PYTHON) scripts/clock.py 590 $@

build/clock/swing.inc: scripts/clock.py
	mkdir -p build/clock
	$(PYTHON) scripts/clock.py $(RUN_CLOCKS) $@

# the overload run's clock with the search's EXCITE and DITHER
build/overload/stimulus.inc: scripts/clock.py model/overload.py model/search.py model/pnom.py
	$(PYTHON) -m model.overload stimulus $(RUN_CLOCKS) $@

# the measure run's clock with two blocks of the search's outputs
build/measure/stimulus.inc: scripts/clock.py model/measure.py model/search.py model/pnom.py
	$(PYTHON) -m model.measure stimulus $@

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# one bench at one corner while designing; regata.toml simulates integrator
# 1 from its extracted netlist, which make layout writes
sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole modulator at typical
main: netlists layout
	signoff sim signoff/regata.toml tracking --corner tt

# decks that no locked row uses yet, at every corner
extra: netlists
	@for bench in step loop_delay cm_recovery headroom1; do \
	    for corner in $(CORNERS); do \
	        signoff sim studies/extra.toml $$bench --corner $$corner || exit 1; \
	    done; \
	done

# integrator 1's bank switches against 1 Ohm switches, step deck at slow_cold
step-ideal: netlists
	@mkdir -p build/ideal
	cp build/netlist/*.spice build/ideal/
	sed -E -i -e '/^XMPON[0-4] /d' \
	    -e 's/^XMNON([0-4]) vg (trim[0-4]) (x[0-4]) .*/S_ON\1 \3 vg \2 vss ideal_switch/' \
	    build/ideal/integrator1.spice
	echo '.model ideal_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12' >> build/ideal/integrator1.spice
	signoff sim studies/extra.toml step --corner $(or $(STEP_CORNER),slow_cold) --out build/step_real
	signoff sim studies/step_ideal.toml step --corner $(or $(STEP_CORNER),slow_cold) --out build/step_ideal

coefficients:
	$(PYTHON) -m model.coefficients

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, so one failure does not hide the next
signoff: netlists layout
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

check: netlists layout
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory test || status=1; \
	exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Runs outside CI
# ----------------------------------------------------------------------------

CROSSINGS        := slow_cold fast_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot sf_cold fs_cold sf_hot
CROSSING_BENCHES := noise ota_gain ota_offset stability1 stability2 loop_delay step headroom1
CROSSINGS_OUT    ?= build/crossings
TRIM_OUT         ?= build/trim_mismatch

.PHONY: crossings trim-mismatch

# short benches at the corner crossings, before the corners close
crossings: netlists
	@status=0; \
	for corner in $(CROSSINGS); do \
	    signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 2 \
	        --out $(CROSSINGS_OUT)/$$corner || status=1; \
	done; \
	exit $$status

# 40 mismatch samples of the first integrator's trim bank at tt
trim-mismatch: netlists
	signoff sim crossings/trim_mismatch.toml trim_mismatch -j 3 --out $(TRIM_OUT)

# ----------------------------------------------------------------------------
# Trim bank switches and the calibration legs, outside CI
# ----------------------------------------------------------------------------

OFF_PLATES_CORNER ?= slow_cold
OFF_PLATES_OUT    ?= build/off_plates

.PHONY: off-plates

# every off plate of both integrators' banks at code 0 under a 2 kHz output
# swing, then the on switches' Ron Cu at code 31
off-plates: netlists
	@status=0; \
	signoff sim studies/off_plates.toml off_plates --corner $(OFF_PLATES_CORNER) --out $(OFF_PLATES_OUT) || status=1; \
	grep -E '^[a-z0-9_]+ = ' $(OFF_PLATES_OUT)/spec/off_plates/$(OFF_PLATES_CORNER)/run.log; \
	exit $$status

LEGS_OUT ?= build/legs

.PHONY: legs

# x1 glitch as the dither and excitation legs connect, disconnect and toggle,
# at each corner's code of nominal RC
legs: netlists
	@status=0; \
	for run in tt:14 slow_cold:6 fast_hot:25; do \
	    signoff sim studies/legs.toml legs --corner $${run%:*} --at trim_code=$${run#*:} \
	        --out $(LEGS_OUT)/$${run%:*} || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Whole-modulator transistor runs of the design review, outside CI
# ----------------------------------------------------------------------------
# Each run is about 2100 clocks of the whole modulator, some 30 CPU-minutes
# or more. A run that stops short prints how far it got and its figures
# under names ending in _incomplete.

TRANSISTOR_RUNS := studies/transistor_runs.toml
SWING_OUT       ?= build/swing
OVERLOAD_OUT    ?= build/overload

.PHONY: swing-run overload-run

# the deck's own lines from each run's log, also when ngspice stopped and
# signoff voided the run: where it got to and the figures over that part,
# then what the post script printed
deck_lines = for log in $(1)/*/run.log; do \
	    echo "---- $$log"; \
	    grep -E '^(trim code|window|INCOMPLETE|STIMULUS SHORT|[a-z0-9_]+ = |Total (analysis|elapsed) time)|timestep too small' $$log \
	        | grep -v '^m_'; \
	    if [ -f $${log%/run.log}/post.log ]; then cat $${log%/run.log}/post.log; fi; \
	done

# F3: x1 and x2 swing with a -6 dBFS tone for 2048 clocks at slow_cold
swing-run: netlists build/clock/swing.inc
	@status=0; \
	signoff sim $(TRANSISTOR_RUNS) swing --corner slow_cold --out $(SWING_OUT) || status=1; \
	$(call deck_lines,$(SWING_OUT)/spec/swing); \
	exit $$status

# F7: x1 peaks and bit runs at fast_hot, trim codes 0 and 2, input shorted,
# excitation on; the two codes run side by side
overload-run: netlists build/overload/stimulus.inc
	@status=0; \
	signoff sim $(TRANSISTOR_RUNS) overload --corner fast_hot --at trim_code=0,2 -j 2 --out $(OVERLOAD_OUT) || status=1; \
	$(call deck_lines,$(OVERLOAD_OUT)/spec/overload); \
	exit $$status

# H1: two blocks of the search's measure on transistors at tt, input shorted,
# excitation and LFSR dither on, at two codes side by side, beside the
# model's block power at the same codes from the tt block figures in FIGURES
MEASURE_OUT   ?= build/measure_run
MEASURE_CODES ?= 10,18

.PHONY: measure-run

measure-run: netlists build/measure/stimulus.inc
	@test -n "$(FIGURES)" || { echo "measure-run: give FIGURES=<figures.json of a model bench run at tt>"; exit 1; }
	@status=0; \
	signoff sim $(TRANSISTOR_RUNS) measure --corner tt --at trim_code=$(MEASURE_CODES) -j 2 --out $(MEASURE_OUT) || status=1; \
	$(call deck_lines,$(MEASURE_OUT)/spec/measure); \
	$(MODEL_ENV) $(PYTHON) -m model.measure compare --figures $(FIGURES) $(MEASURE_OUT)/spec/measure/*/ || status=1; \
	exit $$status

# H2: the tracking bench's middle level stopped at 300 us and restarted,
# beside the same level unbroken, at tt
RESTART_OUT ?= build/restart

.PHONY: restart-check

restart-check: netlists layout
	@status=0; \
	signoff sim studies/restart.toml tracking --corner tt --out $(RESTART_OUT) || status=1; \
	cat $(RESTART_OUT)/spec/tracking/tt/command.log; \
	exit $$status

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout layout-gds
layout: layout-gds build/layout/integrator1_merged.spice

# The drawn cell alone. A planted layout fault builds only this, because the
# merged netlist below needs a layout that matches its schematic.
layout-gds: build/layout/integrator1.gds build/layout/integrator1_schematic.spice

# LVS refuses ideal elements, so the wire loads leave the schematic it reads
build/layout/integrator1_schematic.spice: build/netlist/integrator1.spice
	mkdir -p build/layout
	grep -v cparasitic $< > $@

# Magic runs in build/layout, so that nothing it leaves lands in the source tree
build/layout/integrator1.gds: layout/integrator1.tcl layout/markers.py
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/integrator1.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@grep "^integrator1:" build/layout/magic.log
	$(PYTHON_EXE) layout/markers.py $@

# The fingers, series resistor segments and floating nets are reduced from
# signoff's own extraction, which has the flat x1_n net names and the
# capacitance that signoff compares the result with.
build/layout/integrator1_merged.spice: build/layout/integrator1.gds build/layout/integrator1_schematic.spice \
                                       layout/merge.py
	signoff extract signoff/integrator1.toml integrator1
	$(PYTHON) layout/merge.py build/extracted/integrator1.spice $@

# picture committed in doc/, written from the GDS by this target
.PHONY: layout-picture
layout-picture: build/layout/integrator1.gds
	$(PYTHON_EXE) layout/picture.py $< doc/integrator1_layout.png

# ----------------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------------

.PHONY: rtl-constants cal-rtl cal-flow

# constant package of the trim search, committed
rtl-constants:
	$(PYTHON) -m model.search --sv > rtl/regata_cal_pkg.sv.new
	mv rtl/regata_cal_pkg.sv.new rtl/regata_cal_pkg.sv

# Icarus bench against the model and the reset test. BLAS threads are held
# to one, because the loop model's small matrices gain nothing from them.
cal-rtl:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m tb.bench

# stock OpenROAD flow, then OpenSTA at the slow and the fast corner
cal-flow:
	flow/run.sh

# ----------------------------------------------------------------------------
# Loop model studies
# ----------------------------------------------------------------------------

.PHONY: search-study pnom

# one BLAS thread a process, so that the two workers hold two cores
MODEL_ENV := OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1

# trim search constants against the loop model, about 30 minutes on 2
# cores, report committed in studies/; FIGURES_TT, FIGURES_SLOW_COLD and
# FIGURES_FAST_HOT name a corner's block figures (figures.json of a model
# bench run), else it runs on stand-ins
STUDY_OUT ?= studies/search_study.txt

search-study:
	$(MODEL_ENV) $(PYTHON) -m model.search_study --jobs 2 --out $(STUDY_OUT) \
	    $(if $(FIGURES_TT),--figures tt=$(FIGURES_TT)) \
	    $(if $(FIGURES_SLOW_COLD),--figures slow_cold=$(FIGURES_SLOW_COLD)) \
	    $(if $(FIGURES_FAST_HOT),--figures fast_hot=$(FIGURES_FAST_HOT))

# Pnom of the logic, from the tt block figures that FIGURES names (the
# figures.json of a model bench run at tt), else from the stand-in figures
pnom:
	$(MODEL_ENV) $(PYTHON) -m model.pnom_study $(if $(FIGURES),--figures $(FIGURES)) --write model/pnom.py

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

PLOTS_OUT ?= build/plots

.PHONY: plots

# the model bench at every corner, kept in PLOTS_OUT, then the PNG files
plots: netlists
	@for corner in $(CORNERS); do \
	    signoff sim signoff/regata.toml model --corner $$corner --out $(PLOTS_OUT)/$$corner || exit 1; \
	done
	$(MODEL_ENV) $(PYTHON) scripts/plots.py $(PLOTS_OUT) doc
