BUILD := build
RTL := rtl/sokel_search.sv
COSIM_RTL := rtl/sokel_search_cosim.sv
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/sokel_search_cosim.so
MODEL_DIR := $(BUILD)/model
MODEL_OSDI := $(MODEL_DIR)/sokel_filter.osdi
BENCH_DIR := $(BUILD)/logic-bench
RESET_DIR := $(BUILD)/logic-reset

# python for the measurements
# the benches that signoff starts call plain python3, so the venv leads PATH for every recipe
PYTHON ?= python3
VENV := $(BUILD)/venv
VENV_READY := $(VENV)/installed
PYTHON_PACKAGES := numpy scipy pytest
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# python with the klayout module, for the drawn core
PYTHON_EXE ?= /opt/eda/bin/python3
CORE_GDS := $(BUILD)/gds/vdta_core.gds

# runs outside CI
# minutes of one search run on one idle core
CALIBRATE_MINUTES ?= 18
CALIBRATE_DIR := $(BUILD)/calibrate
CALIBRATE_MODE ?= 100k
CALIBRATE_BENCH := $(if $(filter 50k,$(CALIBRATE_MODE)),search_50k,search)
SIGNOFF_RUN := $(BUILD)/signoff/sokel_tune
PLOTS_DIR := $(BUILD)/plots-run
PLOTS_JOBS ?= 4
PLOTS_FILES := spec/search/tt/search_noise.txt spec/model/tt/search_tran.txt \
	$(foreach corner,tt slow fast,spec/search/$(corner)/search_ac.txt spec/search/$(corner)/command.log \
	spec/search_50k/$(corner)/search_ac.txt spec/model/$(corner)/command.log)
AMPLITUDE_DIR := $(BUILD)/amplitude-gap
AMPLITUDE_CORNERS := tt fast
AMPLITUDE_LEVELS_MVPP := 100 200
AMPLITUDE_JOBS ?= 4
CONDITIONS_DIR := $(BUILD)/conditions
CONDITIONS_JOBS ?= 4
CONDITIONS_BENCHES := search_phase_lead search_phase_lag search_iref_low search_iref_high search_50k_beside_100k search_beside_50k
CROSSINGS_JOBS ?= 4
empty :=
space := $(empty) $(empty)
comma := ,

# model records, outside CI
MODEL_RECORD_DIR := $(BUILD)/model-records
MODEL_CORNERS := tt slow fast
MODEL_RECORD_SAMPLES := 10
MODEL_RECORD_SEEDS := 20
MODEL_JOBS ?= 4

# stock OpenROAD flow on the search logic
FLOW_CORES ?= 2

# smoke expectation
# first clock edge after release at 55 us, done on the 172nd edge, and the
# noise-free code of the stand-in filter (011_100011)
SMOKE_DONE_MIN := 1.764e-3
SMOKE_DONE_MAX := 1.766e-3
SMOKE_CODE := 227

.PHONY: plots test test-unit test-build test-signoff test-sokel-tune test-vdta-core test-extremes model model-thd model-search layout \
	calibrate amplitude-gap conditions crossings mim-unit venv pytest pending cosim cosim-smoke logic-bench logic-reset flow clean

# stages in order, each with its time
TEST_STAGES := test-unit test-build test-signoff

test:
	@for stage in $(TEST_STAGES); do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$stage \
			|| { echo "test: stage $$stage failed after $$(($$(date +%s) - start)) s"; exit 1; }; \
		echo "test: stage $$stage $$(($$(date +%s) - start)) s"; \
	done

test-unit: pytest cosim-smoke pending

test-build: layout model

test-sokel-tune: venv cosim layout model
	signoff run signoff/sokel_tune.toml

test-vdta-core: layout
	signoff run signoff/vdta_core.toml

test-extremes: venv layout
	signoff run signoff/extremes.toml

# every configuration at once, so that the core's own run (about three minutes) and the extremes' (about
# two) overlap the filter's rather than following it; their logs are printed after the filter's
test-signoff: venv cosim layout model
	@echo "signoff run signoff/vdta_core.toml > $(BUILD)/vdta_core.log, beside sokel_tune"
	@echo "signoff run signoff/extremes.toml > $(BUILD)/extremes.log, beside sokel_tune"
	@signoff run signoff/vdta_core.toml > $(BUILD)/vdta_core.log 2>&1 & core=$$!; \
	signoff run signoff/extremes.toml > $(BUILD)/extremes.log 2>&1 & extremes=$$!; \
	echo "signoff run signoff/sokel_tune.toml"; \
	signoff run signoff/sokel_tune.toml; tune=$$?; \
	wait $$core; status=$$?; \
	wait $$extremes; reach=$$?; \
	cat $(BUILD)/vdta_core.log $(BUILD)/extremes.log; \
	echo "test: sokel_tune exited $$tune, vdta_core $$status, extremes $$reach"; \
	[ $$tune -eq 0 ] && [ $$status -eq 0 ] && [ $$reach -eq 0 ]

# datasheet plots from the search, search_50k and model benches at tt, slow and fast (outside CI)
# a finished sign-off run is used when its folder holds report.json and every file that the plots read;
# otherwise the three benches are run into PLOTS_DIR. signoff sim exits non-zero on any missed row, so
# doc/plots.py judges the files and stops on a missing one
plots: venv cosim layout model
	$(VENV)/bin/pip install -q matplotlib
	@if [ -f $(SIGNOFF_RUN)/report.json ] && (cd $(SIGNOFF_RUN) && ls $(PLOTS_FILES) > /dev/null 2>&1); then \
		run=$(SIGNOFF_RUN); \
		echo "plots: from the sign-off run in $$run"; \
	else \
		run=$(PLOTS_DIR); \
		echo "plots: no sign-off run holds every file that the plots read, so search, search_50k and model run"; \
		echo "plots: at tt, slow and fast into $$run, $(PLOTS_JOBS) at a time"; \
		echo "plots: each search run takes about $(CALIBRATE_MINUTES) minutes on one core"; \
		mkdir -p $(dir $(PLOTS_DIR)); \
		signoff sim signoff/sokel_tune.toml search search_50k model --corner tt,slow,fast --samples 0 -j $(PLOTS_JOBS) \
			--out $$run > $$run.log 2>&1 \
			|| echo "plots: signoff sim exited $$? (see $$run.log), the bench outputs decide"; \
	fi; \
	$(VENV)/bin/python doc/plots.py $$run doc

layout:
	rm -f $(CORE_GDS)
	mkdir -p $(dir $(CORE_GDS))
	$(PYTHON_EXE) layout/vdta_core.py
	@test -f $(CORE_GDS) || { echo "layout/vdta_core.py wrote no $(CORE_GDS)"; exit 1; }

# one c0 unit drawn as the bank draws it, extracted on its own; prints what the extraction puts beside
# the device from top to bottom plate
mim-unit:
	mkdir -p $(dir $(CORE_GDS))
	$(PYTHON_EXE) layout/mim_unit.py
	signoff extract layout/mim_unit.toml mim_unit
	@grep -i "^c" build/extracted/mim_unit.spice || echo "mim-unit: the extraction holds no capacitance beside the device"

# its own run folder, because signoff sim's default is the sign-off run's folder, which it would empty
calibrate: venv cosim layout model
	@case "$(CALIBRATE_MODE)" in 100k|50k) ;; *) echo "calibrate: CALIBRATE_MODE is 100k or 50k, not $(CALIBRATE_MODE)"; exit 1 ;; esac
	@echo "calibrate: the search from power-up at the typical corner on the whole filter with the extracted core,"
	@echo "calibrate: $(CALIBRATE_MODE) mode, about $(CALIBRATE_MINUTES) minutes on one core, figures at the end, runs in $(CALIBRATE_DIR)"
	signoff sim signoff/sokel_tune.toml $(CALIBRATE_BENCH) --corner tt --samples 0 -j 1 --out $(CALIBRATE_DIR)

# search at two tone levels: found code and f0 of each
# no row judges these runs, so the bench's own figures decide, and a missing one fails the target
amplitude-gap: venv cosim layout
	@mkdir -p $(dir $(AMPLITUDE_DIR))
	@echo "amplitude-gap: search at $(AMPLITUDE_LEVELS_MVPP) mVpp at $(AMPLITUDE_CORNERS), $(AMPLITUDE_JOBS) runs at a time,"
	@echo "amplitude-gap: each about $(CALIBRATE_MINUTES) minutes on one core, log in $(AMPLITUDE_DIR).log"
	@signoff sim conditions/sokel_tune.toml $(foreach level,$(AMPLITUDE_LEVELS_MVPP),search_$(level)mvpp) \
		--corner $(subst $(space),$(comma),$(AMPLITUDE_CORNERS)) --samples 0 -j $(AMPLITUDE_JOBS) \
		--out $(AMPLITUDE_DIR) > $(AMPLITUDE_DIR).log 2>&1 \
		|| echo "amplitude-gap: signoff sim exited $$?, see $(AMPLITUDE_DIR).log"
	@missing=0; \
	for corner in $(AMPLITUDE_CORNERS); do for level in $(AMPLITUDE_LEVELS_MVPP); do \
		record=$(AMPLITUDE_DIR)/spec/search_$${level}mvpp/$$corner/command.log; \
		if [ -f $$record ] && awk -v corner=$$corner -v level=$$level \
			'$$2 == "=" { value[$$1] = $$3 } \
			END { ok = ("ctrim" in value) && ("ftrim" in value) && ("f0_khz" in value) && value["tone_mvpp"] == level; \
			if (ok) printf "%s %s mVpp: ctrim %s, ftrim %s, f0 %s kHz\n", corner, level, value["ctrim"], value["ftrim"], value["f0_khz"]; \
			exit !ok }' $$record; then :; else \
			echo "$$corner $$level mVpp: figures missing or at another tone level, see $$record"; \
			missing=$$((missing + 1)); \
		fi; \
	done; done; \
	[ $$missing -eq 0 ]

# the search at tt with the tone 1 degree ahead of and behind the clock, and with iref at 0.8 and 1.2 uA
# no row judges these runs; a bench that prints no figure fails the target
conditions: venv cosim layout
	@mkdir -p $(dir $(CONDITIONS_DIR))
	@echo "conditions: $(CONDITIONS_BENCHES) at tt, each about $(CALIBRATE_MINUTES) minutes on one core, log in $(CONDITIONS_DIR).log"
	@signoff sim conditions/sokel_tune.toml $(CONDITIONS_BENCHES) --corner tt --samples 0 -j $(CONDITIONS_JOBS) \
		--out $(CONDITIONS_DIR) > $(CONDITIONS_DIR).log 2>&1 \
		|| echo "conditions: signoff sim exited $$?, see $(CONDITIONS_DIR).log"
	@missing=0; \
	for bench in $(CONDITIONS_BENCHES); do \
		figures=$$(sed -n "s/^$$bench tt: //p" $(CONDITIONS_DIR).log); \
		if [ -n "$$figures" ]; then echo "$$bench: $$figures"; \
		else echo "$$bench: no figures, see $(CONDITIONS_DIR)/spec/$$bench/tt/command.log"; missing=$$((missing + 1)); fi; \
	done; \
	[ $$missing -eq 0 ]

# each block's bench once at the crossings of crossings/sokel_tune.toml, as listed in crossings/plan
crossings: venv cosim layout
	CROSSINGS_JOBS=$(CROSSINGS_JOBS) crossings/run $(CROSSINGS_ONLY)

# distortion of the model against tone level at the code its search finds, each corner
# signoff sim exits non-zero on any missed row, so the record script judges the figures
model-thd: venv cosim layout model
	mkdir -p $(MODEL_RECORD_DIR)
	@for corner in $(MODEL_CORNERS); do \
		echo "model distortion at $$corner: $(MODEL_RECORD_DIR)/thd-$$corner.log"; \
		MODEL_THD_RECORD=1 signoff sim signoff/sokel_tune.toml model --corner $$corner --samples 0 -j 1 \
			--out $(MODEL_RECORD_DIR)/thd-$$corner > $(MODEL_RECORD_DIR)/thd-$$corner.log 2>&1 || true; \
	done
	python3 -m model.record thd $(foreach corner,$(MODEL_CORNERS),$(MODEL_RECORD_DIR)/thd-$(corner))

# searches on the model in both modes: mismatch samples, each searched with its own comparator noise seeds
model-search: venv cosim layout model
	mkdir -p $(MODEL_RECORD_DIR)
	@for corner in $(MODEL_CORNERS); do \
		echo "model searches at 100 and 50 kHz at $$corner: $(MODEL_RECORD_DIR)/search-$$corner.log"; \
		MODEL_SEARCH_SEEDS=$(MODEL_RECORD_SEEDS) signoff sim signoff/sokel_tune.toml model --corner $$corner \
			--samples $(MODEL_RECORD_SAMPLES) -j $(MODEL_JOBS) --out $(MODEL_RECORD_DIR)/search-$$corner \
			> $(MODEL_RECORD_DIR)/search-$$corner.log 2>&1 || true; \
	done
	python3 -m model.record search $(foreach corner,$(MODEL_CORNERS),$(MODEL_RECORD_DIR)/search-$(corner))

venv: $(VENV_READY)

$(VENV_READY):
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --no-cache-dir --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

pytest: venv
	python3 -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

cosim: $(COSIM_LIB)

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/sokel_filter.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@ > $(MODEL_DIR)/openvaf.log 2>&1 || { cat $(MODEL_DIR)/openvaf.log; exit 1; }

# vlnggen names its output after the first argument ending in .v and always
# exits 0, so it gets a .v link to the wrapper and the library is checked after
$(COSIM_LIB): $(RTL) $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../$(COSIM_RTL) $(COSIM_DIR)/sokel_search_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module sokel_search_cosim \
		../../$(RTL) sokel_search_cosim.v > vlnggen.log 2>&1 || true
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "d_cosim library not built"; exit 1; }

cosim-smoke: $(COSIM_LIB)
	ngspice -b benches/cosim_smoke.spice > $(COSIM_DIR)/cosim_smoke.log 2>&1
	@grep "^[a-z_]* = " $(COSIM_DIR)/cosim_smoke.log
	@awk -v low=$(SMOKE_DONE_MIN) -v high=$(SMOKE_DONE_MAX) -v expected=$(SMOKE_CODE) \
		'/^done_time = /{ time = $$3; seen++ } /^code = /{ code = $$3; seen++ } \
		END { ok = seen == 2 && time + 0 >= low && time + 0 <= high && code + 0 == expected; \
		print (ok ? "cosim smoke passed" : "cosim smoke FAILED"); exit !ok }' \
		$(COSIM_DIR)/cosim_smoke.log

logic-bench:
	verilator --lint-only -Wall $(RTL)
	mkdir -p $(BENCH_DIR)
	verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -j 2 \
		--top-module sokel_search_tb --Mdir $(BENCH_DIR)/obj -o sokel_search_tb \
		$(RTL) tb/sokel_search_tb.sv > $(BENCH_DIR)/build.log 2>&1 \
		|| { cat $(BENCH_DIR)/build.log; exit 1; }
	$(BENCH_DIR)/obj/sokel_search_tb +verilator+quiet > $(BENCH_DIR)/logic_bench.log 2>&1 \
		|| { cat $(BENCH_DIR)/logic_bench.log; exit 1; }
	@cat $(BENCH_DIR)/logic_bench.log
	@grep -q "^failures = [0-9]" $(BENCH_DIR)/logic_bench.log

logic-reset:
	mkdir -p $(RESET_DIR)
	iverilog -g2012 -s sokel_search_reset_tb -o $(RESET_DIR)/sokel_search_reset_tb \
		$(RTL) tb/sokel_search_reset_tb.sv
	vvp -n $(RESET_DIR)/sokel_search_reset_tb > $(RESET_DIR)/logic_reset.log 2>&1 \
		|| { cat $(RESET_DIR)/logic_reset.log; exit 1; }
	@cat $(RESET_DIR)/logic_reset.log
	@grep -q "^unknown_outputs = [0-9]" $(RESET_DIR)/logic_reset.log

flow:
	NUM_CORES=$(FLOW_CORES) flow/run

clean:
	rm -rf $(COSIM_DIR) $(BENCH_DIR) $(RESET_DIR) $(BUILD)/flow
