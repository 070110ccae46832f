# LOGIC
# d_cosim loads the .vvp through ngspice's own libvvp, which runs only files
# from the same Icarus release, so the compiler is checked against it first.
IVERILOG ?= iverilog
NGSPICE_LIB ?= $(abspath $(dir $(shell command -v ngspice))../lib/ngspice)
LOGIC_DIR := build/logic
LOGIC_SOURCES := rtl/phasegen.sv

.PHONY: logic
logic: $(LOGIC_DIR)/phasegen.vvp

$(LOGIC_DIR)/phasegen.vvp: $(LOGIC_SOURCES)
	@for file in ivlng.so ivlng.vpi libvvp.so; do \
	  test -f $(NGSPICE_LIB)/$$file || { echo "$(NGSPICE_LIB)/$$file is missing, so d_cosim cannot run Icarus"; exit 1; }; \
	done
	@runtime=$$(grep -aoE '[0-9]+\.[0-9]+ \((stable|devel)\)' $(NGSPICE_LIB)/libvvp.so | head -n 1); \
	test -n "$$runtime" || { echo "no Icarus release found in $(NGSPICE_LIB)/libvvp.so"; exit 1; }; \
	compiler=$$($(IVERILOG) -V 2>&1 | head -n 1); \
	case "$$compiler" in \
	  *"version $$runtime"*) ;; \
	  *) echo "$(IVERILOG) is '$$compiler' but ngspice runs Icarus $$runtime"; exit 1;; \
	esac
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $@ $(LOGIC_SOURCES)

# LAYOUT
# The script places the kit's PCells, which KLayout's Python module finds through KLAYOUT_PATH.
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_DIR := build/gds

.PHONY: layout
layout: $(LAYOUT_DIR)/int1.gds

$(LAYOUT_DIR)/int1.gds: layout/int1.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/int1.py $@

.PHONY: rules
rules: layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUT_DIR)/int1.gds int1

# CROSSINGS
# Each block bench once at every crossing of process, supply and temperature, outside CI.
# Every run is made and timed before the target fails on any that broke.
CROSSINGS_CONFIG := crossings/kutla_biquad_crossings.toml
CROSSINGS := slow_cold slow_hot fast_cold fast_cold_low fast_hot_low slow_small_passives fast_large_passives
CROSSING_BENCHES ?= ota_gain ota_noise tgate_rc bias_start clkdrv_edges # loops also needs make layout
CROSSINGS_DIR := build/crossings

.PHONY: crossings
crossings: logic
	@mkdir -p $(CROSSINGS_DIR)
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    run=$(CROSSINGS_DIR)/$$bench.$$corner; \
	    if /usr/bin/time -f "cpu_s = %U + %S" -o $$run.cpu \
	      signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --out $$run -j 1 > $$run.log 2>&1; \
	    then status=ran; else status=FAILED; failed="$$failed $$bench.$$corner"; fi; \
	    echo "$$bench $$corner $$status, $$(tail -n 1 $$run.cpu) s of CPU"; \
	    grep "^$$bench $$corner" $$run.log; \
	  done; \
	done; \
	test -z "$$failed" || { echo "failed:$$failed"; exit 1; }

# HEADROOM AND START-UP UNDER MISMATCH
# The OTA bench at 27 points of process, supply and temperature, and the start-up bench over
# eight fixed-seed mismatch samples at typ and fast from the netlists of a signoff run of the
# filter (SIGNOFF_BUILD), both outside CI.
.PHONY: headroom startup_mismatch
headroom:
	signoff sim signoff/kutla_biquad.toml ota_gain \
	  --corner typ,slow,fast --at vdd=1.08,1.2,1.32 --at temp=0,35,70 --samples 0 --out build/headroom

startup_mismatch: logic
	$(PYTHON) benches/startup_mismatch.py $(SIGNOFF_BUILD) build/startup_mismatch typ fast

# DATASHEET
# The performance table, README's results table and the curves of doc/, from the signoff
# folders of one run, which RUN names.
SIGNOFF_BUILD ?= build/signoff/kutla_biquad

.PHONY: datasheet
datasheet: layout
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN='CI run of .ci/run on commit ...'"; exit 1; }
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/plot.py $(LAYOUT_DIR)/int1.gds build/int1_render.png
	PYTHONPATH=. $(PYTHON) -m kutla.datasheet $(SIGNOFF_BUILD) "$(RUN)"

# TESTS, MAIN JOB AND SIGN-OFF
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_DIR := build/main
MAIN_CONFIG := signoff/kutla_biquad.toml

.PHONY: test main signoff check
test:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

# The step and the tones run side by side, each into its own folder and log; both must succeed.
# The step is held at 27 C, since the slow-hot settling row would add a run at 70 C.
main: logic layout
	@mkdir -p $(MAIN_DIR)
	@signoff sim $(MAIN_CONFIG) step --corner typ --samples 0 --at temp=27 --out $(MAIN_DIR)/step > $(MAIN_DIR)/step.log 2>&1 & step=$$!; \
	signoff sim $(MAIN_CONFIG) tones --corner typ --out $(MAIN_DIR)/tones > $(MAIN_DIR)/tones.log 2>&1 & tones=$$!; \
	wait $$step; step_status=$$?; wait $$tones; tones_status=$$?; \
	cat $(MAIN_DIR)/step.log $(MAIN_DIR)/tones.log; \
	test $$step_status -eq 0 || echo "signoff sim step failed (exit $$step_status), see $(MAIN_DIR)/step.log"; \
	test $$tones_status -eq 0 || echo "signoff sim tones failed (exit $$tones_status), see $(MAIN_DIR)/tones.log"; \
	test $$step_status -eq 0 && test $$tones_status -eq 0
	PYTHONPATH=. $(PYTHON) -m kutla.plot $(MAIN_CONFIG) $(MAIN_DIR)/step/spec/step/typ_temp_27.0/step.dat $(MAIN_DIR)/response.png 1.2

signoff: logic layout
	@test -n "$(CONFIGS)" || { echo "signoff/ holds no configuration"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test rules signoff
