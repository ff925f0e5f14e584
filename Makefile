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
AMPLITUDE_DIR := $(BUILD)/amplitude-gap
AMPLITUDE_CORNERS := tt fast
AMPLITUDE_LEVELS_MVPP := 100 200

# model records, outside CI
MODEL_RECORD_DIR := $(BUILD)/model-records
MODEL_CORNERS := tt slow fast
MODEL_RECORD_SAMPLES := 10
MODEL_RECORD_SEEDS := 20

# stock OpenROAD flow on the search logic
FLOW_CORES ?= 2

# smoke expectation
# first clock edge after release at 55 us, done on the 172nd edge, and the
# noise-free code of the stand-in filter (011_100011)
SMOKE_DONE_MIN := 1.764e-3
SMOKE_DONE_MAX := 1.766e-3
SMOKE_CODE := 227

.PHONY: plots test model model-thd model-search layout calibrate amplitude-gap crossings venv pytest pending cosim cosim-smoke logic-bench logic-reset flow clean

test: pytest cosim-smoke pending layout model
	signoff run signoff/sokel_tune.toml
	signoff run signoff/vdta_core.toml

# datasheet plots from the bench outputs of a finished sign-off run (outside CI)
plots: venv
	$(VENV)/bin/pip install -q matplotlib
	$(VENV)/bin/python doc/plots.py $(BUILD)/signoff/sokel_tune doc

layout:
	rm -f $(CORE_GDS)
	mkdir -p $(dir $(CORE_GDS))
	$(PYTHON_EXE) layout/vdta_core.py
	@test -f $(CORE_GDS) || { echo "layout/vdta_core.py wrote no $(CORE_GDS)"; exit 1; }

calibrate: venv cosim
	signoff sim signoff/sokel_tune.toml search --corner tt --samples 0

# search at two tone levels: found code and f0 of each
# signoff sim exits non-zero on any missed row (noise is open), so the bench's own figures decide
amplitude-gap: venv cosim
	mkdir -p $(AMPLITUDE_DIR)
	@for corner in $(AMPLITUDE_CORNERS); do for level in $(AMPLITUDE_LEVELS_MVPP); do \
		run=$(AMPLITUDE_DIR)/$$corner-$$level-mvpp; \
		echo "search at $$corner, $$level mVpp: $$run.log"; \
		SEARCH_TONE_MVPP=$$level signoff sim signoff/sokel_tune.toml search --corner $$corner \
			--samples 0 -j 1 --out $$run > $$run.log 2>&1; \
		awk -v corner=$$corner -v level=$$level -v record=$$run.log \
			'$$2 == "=" { value[$$1] = $$3 } \
			END { ok = ("ctrim" in value) && ("ftrim" in value) && ("f0_khz" in value) && value["tone_mvpp"] == level; \
			if (ok) printf "%s %s mVpp: ctrim %s, ftrim %s, f0 %s kHz\n", corner, level, value["ctrim"], value["ftrim"], value["f0_khz"]; \
			else print corner " " level " mVpp: figures missing, see " record; exit !ok }' \
			$$run/spec/search/$$corner/command.log || exit 1; \
	done; done

# each block's bench once at the crossings of crossings/sokel_tune.toml, as listed in crossings/plan
crossings: venv cosim
	crossings/run $(CROSSINGS_ONLY)

# distortion of the model against tone level at the code its search finds, each corner
# signoff sim exits non-zero on any missed row, so the record script judges the figures
model-thd: venv cosim model
	mkdir -p $(MODEL_RECORD_DIR)
	@for corner in $(MODEL_CORNERS); do \
		echo "model distortion at $$corner: $(MODEL_RECORD_DIR)/thd-$$corner.log"; \
		MODEL_THD_RECORD=1 signoff sim signoff/sokel_tune.toml model --corner $$corner --samples 0 -j 1 \
			--out $(MODEL_RECORD_DIR)/thd-$$corner > $(MODEL_RECORD_DIR)/thd-$$corner.log 2>&1 || true; \
	done
	python3 -m model.record thd $(foreach corner,$(MODEL_CORNERS),$(MODEL_RECORD_DIR)/thd-$(corner))

# searches on the model: mismatch samples, each searched with its own comparator noise seeds
model-search: venv cosim model
	mkdir -p $(MODEL_RECORD_DIR)
	@for corner in $(MODEL_CORNERS); do \
		echo "model searches at $$corner: $(MODEL_RECORD_DIR)/search-$$corner.log"; \
		MODEL_SEARCH_SEEDS=$(MODEL_RECORD_SEEDS) signoff sim signoff/sokel_tune.toml model --corner $$corner \
			--samples $(MODEL_RECORD_SAMPLES) -j 2 --out $(MODEL_RECORD_DIR)/search-$$corner \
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
