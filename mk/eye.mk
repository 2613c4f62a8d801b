# the eye bench at slow outside CI, each run captured and read back into doc/eye_phases.md:
# make -j3 eye-phases sweeps both aggressors' phases over the whole grid, make -j3 eye-prbs15 sends
# PRBS15 at the bench's own phases. Included by the Makefile, or run alone with make -f mk/eye.mk
SIGNOFF ?= signoff
PYTHON  ?= python3
EYE_CONFIG ?= signoff/gauro.toml
EYE_PAGE   ?= doc/eye_phases.md

# the aggressors' crosstalk adds up through a nonlinear ctle and the eye is a minimum over bits, so
# every pair of phases is run, not each aggressor alone
EYE_PHASES ?= 0 0.25 0.5 0.75
EYE_PHASE_RUNS := $(foreach first,$(EYE_PHASES),$(foreach second,$(EYE_PHASES),build/eye_phases/$(first)_$(second).txt))

# six runs send bits 0 to 5589 of PRBS15 from the all-ones state, which hold every 10-bit pattern. The
# runs overlap by 10 bits, so that the first two judged bits of a run, whose history starts before the
# run, are also judged with their whole history in the run before
EYE_PRBS15_BITS  ?= 940
EYE_PRBS15_FIRST ?= 0 930 1860 2790 3720 4650
EYE_PRBS15_RUNS := $(EYE_PRBS15_FIRST:%=build/eye_prbs15/%.txt)

eye_tree = $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)$(if $(shell git status --porcelain --untracked-files=no 2>/dev/null), with uncommitted changes)
eye_page = $(PYTHON) tools/eye_phases_table.py --phases "$(EYE_PHASES)" --first-bits "$(EYE_PRBS15_FIRST)" \
  --bits $(EYE_PRBS15_BITS) --sweep build/eye_phases --prbs15 build/eye_prbs15 --out $(EYE_PAGE)

.PHONY: eye-phases eye-prbs15 $(EYE_PHASE_RUNS) $(EYE_PRBS15_RUNS)

eye-phases: $(EYE_PHASE_RUNS)
	$(eye_page) --need sweep

eye-prbs15: $(EYE_PRBS15_RUNS)
	$(eye_page) --need prbs15

# a failed run still leaves its capture, which the page shows as a failure
$(EYE_PHASE_RUNS) $(EYE_PRBS15_RUNS): SHELL := /bin/bash

$(EYE_PHASE_RUNS): build/eye_phases/%.txt:
	@mkdir -p $(@D)
	@echo "eye-phases: aggressor phases $(subst _, and ,$*) UI at slow"
	@TIMEFORMAT='cpu_s = %U + %S'; \
	{ echo "tree = $(eye_tree)"; \
	  time $(SIGNOFF) sim $(EYE_CONFIG) eye --corner slow -j 1 --out build/eye_phases/$* \
	  --at aggressor1_phase=$(word 1,$(subst _, ,$*)) --at aggressor2_phase=$(word 2,$(subst _, ,$*)); \
	  echo "exit = $$?"; echo "load = $$(cut -d' ' -f1-3 /proc/loadavg) on $$(nproc) cores"; } > $@ 2>&1 || true

$(EYE_PRBS15_RUNS): build/eye_prbs15/%.txt:
	@mkdir -p $(@D)
	@echo "eye-prbs15: $(EYE_PRBS15_BITS) bits from bit $* at slow"
	@TIMEFORMAT='cpu_s = %U + %S'; \
	{ echo "tree = $(eye_tree)"; \
	  time $(SIGNOFF) sim $(EYE_CONFIG) eye --corner slow -j 1 --out build/eye_prbs15/$* \
	  --at prbs=15 --at eye_bits=$(EYE_PRBS15_BITS) --at first_bit=$*; \
	  echo "exit = $$?"; echo "load = $$(cut -d' ' -f1-3 /proc/loadavg) on $$(nproc) cores"; } > $@ 2>&1 || true
