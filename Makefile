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

# TESTS, MAIN JOB AND SIGN-OFF
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_DIR := build/signoff/kutla_biquad.sim

.PHONY: test main signoff check
test:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

main: logic
	signoff sim signoff/kutla_biquad.toml step --corner typ --samples 0
	signoff sim signoff/kutla_biquad.toml tones --corner typ
	PYTHONPATH=. $(PYTHON) -m kutla.plot $(MAIN_DIR).step/spec/step/typ/step.dat build/main/response.png

signoff: logic
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff
