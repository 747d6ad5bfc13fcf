# Gemsaf build and benches

CORNER ?= typical
# TEMP is taken from the command line only, as an environment's TEMP names a temporary folder.
ifneq ($(origin TEMP),command line)
TEMP :=
endif
BAND ?= 1MHZ
CSV ?= run/ac.csv

# The arguments stay in make. GNU make exports command-line variables to every recipe and passes
# them to sub-makes, and tools read them: iverilog and others take TEMP as their temporary folder,
# and the flow's own make reads CORNER. Recipes name each argument they pass on.
unexport CORNER TEMP BAND CSV
MAKEOVERRIDES :=

CORNERS := typical slow fast
BANDS := 100KHZ 500KHZ 1MHZ 5MHZ
band_index = $(if $(filter 100KHZ,$(1)),0,$(if $(filter 500KHZ,$(1)),1,$(if $(filter 1MHZ,$(1)),2,$(if $(filter 5MHZ,$(1)),3,))))
corner_temp = $(if $(filter typical,$(1)),27,$(if $(filter slow,$(1)),-40,85))
run_temp = $(if $(TEMP),$(TEMP),$(call corner_temp,$(CORNER)))
run_name = $(CORNER)_$(run_temp)C_$(BAND)

REVIEW_BENCHES := core_step trial_history cal_offset comparator_delay comparator_cin comparator_trim
BLOCK_BENCHES := comparator_delay comparator_trim comparator_cin level_shift bias_op ptat_dc ptat_start tune_dac_dc divider_dc input_select_tran logic_harness

.PHONY: all rtl cal noise hd3 drift f3db test check-args clean review blocks cal-bands layout drc lvs-core pex pex-ac mismatch-benches dac-loop model model-sweep reset-test flow exposure datasheet-runs datasheet-collect datasheet-plots datasheet

all: rtl pex model

# logic for d_cosim
rtl: build/rtl/gemsaf_cal.vvp

build/rtl/gemsaf_cal.vvp: rtl/gemsaf_cal.sv rtl/gemsaf_cal_cosim.sv
	@echo "rtl: compiling $@"
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s gemsaf_cal_cosim -o $@ rtl/gemsaf_cal.sv rtl/gemsaf_cal_cosim.sv

# core drawing and its picture
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= /opt/eda/bin/python3

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(PYTHON_EXE) layout/core.py

# The kit's main and maximal decks on one thread; density is judged on the whole chip, not the block.
drc: build/gds/core.gds
	@echo "drc: kit deck on build/gds/core.gds"
	rm -rf build/drc && mkdir -p build/drc
	python3 $(KLAYOUT_KIT)/tech/drc/run_drc.py --path=build/gds/core.gds --topcell=core --run_dir=build/drc \
		--mp=1 --no_density > build/drc/drc.log 2>&1 \
		|| { grep -E "Violated rules|ERROR" build/drc/drc.log >&2; echo "drc: FAIL, see build/drc/drc.log" >&2; exit 1; }
	@grep -E "Number of DRC errors" build/drc/drc.log
	@grep -q "No DRC violations detected" build/drc/drc.log || { echo "drc: the deck did not finish, see build/drc/drc.log" >&2; exit 1; }
	@echo "drc: PASS, zero errors"

# The kit's LVS deck takes the N+ ring of an isolbox out of the tap layer and joins nBuLay to
# nothing, so every isolbox's nBuLay terminal lands on a net of its own. A run-time copy of the deck
# under build/ joins the ring and nBuLay to NWell. The deck reads CDL, so subcircuit calls become
# device cards, and run_lvs.py exits 0 on a mismatch, so the target reads the deck's verdict.
lvs-core: build/gds/core.gds
	@echo "lvs-core: kit KLayout deck, build/gds/core.gds against circuits/core.sp"
	rm -rf build/lvs && mkdir -p build/lvs
	cp -r $(KLAYOUT_KIT)/tech/lvs build/lvs/deck
	printf '%s\n' "connect(nbulay_drw, nwell_drw)" "isolbox_tap = nactiv.and(nwell_drw).and(nbulay_drw)" "connect(isolbox_tap, nwell_drw)" \
		"connect(isolbox_tap, cont_drw)" >> build/lvs/deck/rule_decks/diode_connections.lvs
	sed -e 's/ *;.*//' -e '/sg13_hv_nmos/s/^X/M/' -e '/cap_cmim/s/^X/C/' -e '/isolbox/s/^X/Q/' circuits/core.sp > build/lvs/core.cdl
	python3 build/lvs/deck/run_lvs.py --layout=build/gds/core.gds --netlist=build/lvs/core.cdl --topcell=core \
		--run_dir=build/lvs/run > build/lvs/lvs.log 2>&1 || { echo "lvs-core: the deck failed, see build/lvs/lvs.log" >&2; exit 1; }
	@grep -q "Congratulations! Netlists match." build/lvs/run/core.log \
		|| { echo "lvs-core: FAIL, netlists do not match; see build/lvs/run/core.lvsdb" >&2; exit 1; }
	@echo "lvs-core: PASS, netlists match"

# capacitance-only extraction, written as build/pex/core.spice
pex: build/pex/core.spice

build/pex/core.spice: build/gds/core.gds circuits/core.sp
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(PYTHON_EXE) layout/core.py pex

# core_alone_ac at typical on the schematic, then the same deck on the extracted core
pex-ac: pex
	@echo "pex-ac: core_alone_ac at typical, schematic core"
	rm -rf build/pex/schematic build/pex/ac && mkdir -p build/pex/ac
	signoff sim signoff/core.toml core_alone_ac --corner typical --schematic --out build/pex/schematic > build/pex/schematic.log 2>&1 \
		|| { cat build/pex/schematic.log >&2; exit 1; }
	@echo "pex-ac: the same deck on build/pex/core.spice"
	sed 's|^\.include cells\.spice|.include ../core.spice|' build/pex/schematic/spec/core_alone_ac/typical/run.sp > build/pex/ac/run.sp
	cp build/pex/schematic/spice/.spiceinit build/pex/ac/.spiceinit
	cd build/pex/ac && ngspice -b run.sp > run.log 2>&1 || { echo "pex-ac: ngspice failed, see build/pex/ac/run.log" >&2; exit 1; }
	@schematic=$$(sed -n 's/.*core_alone_ac typical:.* fc_hz=\([0-9.e+-]*\).*/\1/p' build/pex/schematic.log); \
	extracted=$$(sed -n 's/^fc_hz = \([0-9.e+-]*\)$$/\1/p' build/pex/ac/run.log); \
	test -n "$$schematic" -a -n "$$extracted" || { echo "pex-ac: a cutoff measure failed" >&2; exit 1; }; \
	python3 -c "import sys; s, e = map(float, sys.argv[1:]); print(f'pex-ac: cutoff {s / 1e6:.4f} MHz schematic, {e / 1e6:.4f} MHz extracted, {100 * (e / s - 1):+.2f}%')" $$schematic $$extracted

# behavioural model
MODEL_OSDI := build/model/gemsaf_filter.osdi

# compiled from source, never committed
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/gemsaf_filter.va
	@echo "model: compiling $<"
	mkdir -p build/model
	openvaf $< -o $@

# the model in every band at every corner, and its records at typical, kept under run/model/sweep
# signoff judges model_agreement in the 1 MHz band only, so each run is judged by its own figures.
# The 100 kHz band is specified from 0 to 70 C, so its slow and fast runs take those ends.
# The three corners run side by side; scripts/model_sweep_record.py writes doc/model_sweep.rst.
MODEL_CORNERS := typical slow fast
MODEL_BANDS := 0 1 2 3

model-sweep: model
	@rm -rf run/model/sweep build/model-sweep
	@mkdir -p run/model/sweep build/model-sweep
	@git rev-parse --short HEAD > run/model/sweep/commit
	@for corner in $(MODEL_CORNERS); do ( for band in $(MODEL_BANDS); do \
		temp=$$(case "$$band-$$corner" in 0-slow) echo 0;; 0-fast) echo 70;; *-typical) echo 27;; *-slow) echo -40;; *) echo 85;; esac); \
		name=$${corner}_band$${band}_$${temp}C; \
		echo "model-sweep: model, $$corner corner, band $$band, $$temp C"; \
		signoff sim signoff/gemsaf.toml model --corner $$corner --at temp=$$temp --at band=$$band \
			--out build/model-sweep/model_$$name > run/model/sweep/model_$$name.txt 2>&1; \
		if [ $$corner = typical ]; then \
			echo "model-sweep: records, typical corner, band $$band"; \
			signoff sim signoff/gemsaf.toml model_records --corner typical --at band=$$band \
				--out build/model-sweep/records_$$name > run/model/sweep/records_$$name.txt 2>&1; \
		fi; \
	done ) & done; wait
	python3 scripts/model_sweep_record.py run/model/sweep --commit $$(cat run/model/sweep/commit)

# gate exposure at fast and at ss, 3.6 V, -40 C, supply current by block at typical, and the
# datasheet page doc/datasheet_exposure.rst written from those three runs, on a clean tree whose
# commit the page names
# signoff judges no row on these benches, so each run's own exit status is the target's result.
EXPOSURE_CONFIG ?= signoff/gemsaf.toml
EXPOSURE_OUT ?= build/exposure

exposure: rtl pex
	@python3 benches/exposure.py commit $(EXPOSURE_OUT)
	@echo "exposure: fast corner (ff, 3.6 V, 85 C)"
	@signoff sim $(EXPOSURE_CONFIG) exposure --corner fast --samples 0 --out $(EXPOSURE_OUT)/fast \
		> $(EXPOSURE_OUT)/fast.log 2>&1 || { tail -n 20 $(EXPOSURE_OUT)/fast.log >&2; exit 1; }
	@grep "^exposure fast" $(EXPOSURE_OUT)/fast.log
	@echo "exposure: ss, 3.6 V, -40 C"
	@signoff sim $(EXPOSURE_CONFIG) exposure --corner slow --at vdd=3.6 --samples 0 --out $(EXPOSURE_OUT)/cold \
		> $(EXPOSURE_OUT)/cold.log 2>&1 || { tail -n 20 $(EXPOSURE_OUT)/cold.log >&2; exit 1; }
	@grep "^exposure slow" $(EXPOSURE_OUT)/cold.log
	@echo "exposure: supply current by block, typical, 5 MHz band"
	@signoff sim $(EXPOSURE_CONFIG) block_current --corner typical --samples 0 --out $(EXPOSURE_OUT)/current \
		> $(EXPOSURE_OUT)/current.log 2>&1 || { tail -n 20 $(EXPOSURE_OUT)/current.log >&2; exit 1; }
	@grep "^block_current typical" $(EXPOSURE_OUT)/current.log
	python3 benches/exposure.py datasheet $(EXPOSURE_OUT)/commit $(EXPOSURE_OUT)/fast $(EXPOSURE_OUT)/cold $(EXPOSURE_OUT)/current

# datasheet runs of every band at every corner, their figures and plots (doc/datasheet.rst)
# every datasheet run not yet recorded under run/datasheet, two ngspice runs at a time
datasheet-runs: rtl pex
	python3 scripts/datasheet_runs.py run

# the figures of every run into run/datasheet/figures.json; fails on a missing figure or a failed run
datasheet-collect:
	python3 scripts/datasheet_runs.py collect

# doc/datasheet_*.png from the runs' own records
datasheet-plots:
	python3 scripts/plot_datasheet.py

datasheet: datasheet-runs datasheet-collect datasheet-plots

# logic: the Icarus reset test and the stock OpenROAD flow
reset-test: rtl
	sh tests/logic/run_reset.sh

flow:
	python3 flow/run_flow.py

# argument checks, before anything is written
# They run while make reads this file, so a wrong argument stops it (exit 2) before any recipe.
# TEMP must lie where the kit's models hold: their temperature coefficients are extracted from
# -40 C to 125 C (SG13G2 Process Specification, section 1.2).
TEMP_MIN := -40
TEMP_MAX := 125
ARGUMENT_GOALS := check-args cal noise hd3 drift
without_number_characters = $(subst .,,$(subst -,,$(subst 0,,$(subst 1,,$(subst 2,,$(subst 3,,$(subst 4,,$(subst 5,,$(subst 6,,$(subst 7,,$(subst 8,,$(subst 9,,$(1)))))))))))))
one_of = $(if $(filter-out 1,$(words $(2))),$(1) '$(2)' is not one word; give one of $(3),$(if $(filter $(2),$(3)),,$(1) '$(2)' is unknown; give one of $(3)))
temp_error = $(if $(filter-out 1,$(words $(TEMP))),TEMP '$(TEMP)' is not one word; give a temperature in C, \
	$(if $(call without_number_characters,$(TEMP)),TEMP '$(TEMP)' is not a number in C, \
	$(shell awk 'BEGIN { t = "$(TEMP)"; if (t !~ /^-?[0-9]+(\.[0-9]+)?$$/) print "TEMP " t " is not a number in C"; \
		else if (t + 0 < $(TEMP_MIN) || t + 0 > $(TEMP_MAX)) print "TEMP " t " C is outside the range of the kit models, $(TEMP_MIN) to $(TEMP_MAX) C" }')))

ifneq ($(filter $(ARGUMENT_GOALS),$(MAKECMDGOALS)),)
ifneq ($(call one_of,CORNER,$(CORNER),$(CORNERS)),)
$(error $(call one_of,CORNER,$(CORNER),$(CORNERS)))
endif
ifneq ($(call one_of,BAND,$(BAND),$(BANDS)),)
$(error $(call one_of,BAND,$(BAND),$(BANDS)))
endif
ifneq ($(and $(TEMP),$(strip $(temp_error))),)
$(error $(strip $(temp_error)))
endif
endif

# The drift bench runs at the ends of each band's temperature range, so it takes no TEMP.
ifneq ($(and $(filter drift,$(MAKECMDGOALS)),$(TEMP)),)
$(error TEMP '$(TEMP)' does not apply to drift, which runs at the ends of each band's temperature range)
endif

check-args:
	@echo "arguments: $(CORNER) corner, $(run_temp) C, $(BAND) band"

# whole circuit from power-up, then the named analysis at the code found
# signoff judges every printed figure against the 1 MHz band's rows, so its exit status is not this
# target's result. keep_run shows the bench's progress as it runs, then the bench's own figures and
# signoff's verdict on the rows that bind at this band, corner and temperature; it fails when the
# bench itself failed.
cal noise hd3: check-args rtl pex
	@echo "$@: $(CORNER) corner, $(run_temp) C, $(BAND) band"
	@mkdir -p build/$@
	@python3 scripts/keep_run.py $@ $(BAND) $(CORNER) $(run_temp) build/$@/$(run_name) run/$@/$(run_name) -- \
		signoff sim signoff/gemsaf.toml $@ --samples 0 --corner $(CORNER) --at temp=$(run_temp) \
		--at band=$(call band_index,$(BAND)) --out build/$@/$(run_name)

# drift span over temperature at one corner, without a calibration
# Every band runs unless BAND is given on the command line; signoff binds no row on the bench,
# so its exit status is the bench's own.
DRIFT_OUT ?= build/drift
drift_band = $(if $(filter command line,$(origin BAND)),$(BAND),)
drift_name = $(CORNER)$(if $(drift_band),_$(drift_band),)

drift: pex
	@echo "drift: $(CORNER) corner, $(if $(drift_band),$(drift_band) band,every band)"
	@mkdir -p $(DRIFT_OUT)
	@signoff sim -j 1 signoff/gemsaf.toml drift --samples 0 --corner $(CORNER) \
		$(if $(drift_band),--at band=$(call band_index,$(drift_band)),) --out $(DRIFT_OUT)/$(drift_name) \
		> $(DRIFT_OUT)/$(drift_name).log 2>&1 || { tail -n 20 $(DRIFT_OUT)/$(drift_name).log >&2; exit 1; }
	@grep -h -E "^(drift:|bench time:|[a-z_]+_(100KHZ|500KHZ|1MHZ|5MHZ) = )" $(DRIFT_OUT)/$(drift_name)/spec/drift/*/command.log

# design-review runs at the typical corner, kept under run/review
review: rtl
	@for bench in $(REVIEW_BENCHES); do \
		echo "review: $$bench"; \
		signoff sim signoff/gemsaf.toml $$bench --corner typical --out build/review/$$bench > build/review_$$bench.log 2>&1 \
			|| { echo "review: $$bench failed, see build/review_$$bench.log" >&2; exit 1; }; \
		mkdir -p run/review; cp build/review_$$bench.log run/review/$$bench.txt; head -n 1 run/review/$$bench.txt; \
	done
	@for load in 0.47 0.53; do \
		echo "review: cal at $$load pF"; \
		signoff sim signoff/gemsaf.toml cal --corner typical --at load=$$load --out build/review/cal_$$load > run/review/cal_$$load.txt 2>&1 \
			|| { echo "review: cal at $$load pF failed" >&2; exit 1; }; \
		head -n 1 run/review/cal_$$load.txt; \
	done

# block benches at every corner, kept under run/blocks
blocks: rtl
	@mkdir -p run/blocks
	@for bench in $(BLOCK_BENCHES); do \
		echo "blocks: $$bench"; \
		signoff sim signoff/gemsaf.toml $$bench --corner typical,slow,fast --out build/blocks/$$bench > run/blocks/$$bench.txt 2>&1 \
			|| { echo "blocks: $$bench failed, see run/blocks/$$bench.txt" >&2; exit 1; }; \
	done

# calibration in every band at every corner, kept under run/cal
# The 100 kHz band is specified from 0 to 70 C, so its slow and fast runs take those ends.
cal-bands: rtl
	@for corner in $(CORNERS); do for band in $(BANDS); do \
		temp=$$(case "$$band-$$corner" in 100KHZ-slow) echo 0;; 100KHZ-fast) echo 70;; esac); \
		$(MAKE) --no-print-directory cal CORNER=$$corner BAND=$$band TEMP=$$temp || exit 1; \
	done; done

# mismatch short benches on 20 fixed-seed samples at typical, kept under run/mismatch
# signoff prints every sample's figures; its verdict on offset_trim_reach is shown, not taken.
MISMATCH_BENCHES := offset_sample core_gm tail_sample

mismatch-benches:
	@mkdir -p run/mismatch
	@for bench in $(MISMATCH_BENCHES); do \
		echo "mismatch-benches: $$bench, 20 samples at typical"; \
		signoff sim -j 2 signoff/gemsaf.toml $$bench --corner typical --samples 20 \
			--out build/mismatch/$$bench > run/mismatch/$$bench.txt 2>&1; \
		echo "mismatch-benches: signoff sim exited $$?, figures in run/mismatch/$$bench.txt"; \
		grep -q "$$bench typical" run/mismatch/$$bench.txt || { echo "mismatch-benches: $$bench gave no figures" >&2; exit 1; }; \
	done

# the unit-line loop at every corner
dac-loop:
	signoff sim -j 2 signoff/gemsaf.toml dac_loop --corner typical,slow,fast --out build/dac_loop

# cutoff of one saved sweep
f3db:
	@python3 scripts/f3db.py $(CSV)

test: rtl
	python3 -m pytest -q tests

clean:
	rm -rf build
