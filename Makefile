SIGNOFF ?= signoff
CONFIG  := signoff/gauro.toml
RING    := signoff/ring.toml
KLAYOUT ?= klayout

# every python of the project, the benches that signoff starts included, runs in the project's own
# environment, made from requirements.txt by the first target that needs it
VENV        := build/venv
BASE_PYTHON ?= python3
PYTHON      := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

LANE_OUT ?= build/lane

.PHONY: all venv channel logic model layout extracted unit signoff test cpu lane plots clean help

all: channel logic model extracted

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV) || { echo "venv: $(BASE_PYTHON) -m venv failed (on Debian: apt-get install python3-venv)" >&2; exit 1; }
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

channel: venv
	$(PYTHON) channel/gen_channel.py --check channel/package_trace.sp

logic:
	$(MAKE) -C rtl

model: logic venv
	$(MAKE) -C model

# the kit's PCells load from KLAYOUT_PATH; the GDS is built, never committed
layout:
	KLAYOUT_PATH=$${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/ring.py

# magic's netlist of the drawn ring with its fingers merged, which the benches simulate
extracted: layout venv
	$(SIGNOFF) extract $(RING) ring -D ring_netlist= --out build/signoff/ring_extract
	$(PYTHON) tools/merge_parallel.py build/extracted/ring.spice build/extracted/ring_merged.spice

unit: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C tests/logic
	$(MAKE) -C model test

signoff: all
	$(SIGNOFF) run $(RING)
	$(SIGNOFF) run $(CONFIG)

test: unit
	@status=0; $(SIGNOFF) run $(RING) || status=$$?; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory cpu || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# cpu time of every bench run in the two configurations' own run folders; a run without a figure fails
cpu: venv
	@$(PYTHON) tools/cpu_times.py $(RING) $(CONFIG)

# signoff shows a bench's output only when it ends, so the bench's own log is followed meanwhile
lane: all
	@rm -rf $(LANE_OUT) $(LANE_OUT).txt
	@echo "lane: signoff sim $(CONFIG) lane --corner typ --out $(LANE_OUT), about 18 CPU minutes"
	@$(PYTHON) benches/lane_run.py --follow $(LANE_OUT)/spec/lane/typ --pid $$$$ & follower=$$!; \
	status=0; $(SIGNOFF) sim $(CONFIG) lane --corner typ -j 1 --out $(LANE_OUT) > $(LANE_OUT).txt 2>&1 || status=$$?; \
	kill -TERM $$follower; wait $$follower; cat $(LANE_OUT).txt; exit $$status

# each block's short bench at the crossings of crossed/corners.toml, outside CI; make -j2 crossed
# CROSSED=gauro.eye runs a subset, and every run's capture is read back into doc/crossed.md
CROSSINGS ?= slow_cold fast_hot fast_hot_low slow_cold_bcs fast_cold_wcs
CROSSED   ?= ring.ring gauro.ring gauro.idac gauro.idac_settle gauro.model gauro.eye gauro.slicer gauro.demux
crossed_options_slicer := --samples 0
CROSSED_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach entry,$(CROSSED),build/crossed/$(crossing)/$(entry).txt))

.PHONY: crossed $(CROSSED_RUNS)

crossed: $(CROSSED_RUNS)
	$(PYTHON) tools/crossed_table.py build/crossed --crossings "$(CROSSINGS)" --benches "$(CROSSED)" \
	  --command 'make crossed CROSSINGS="$(CROSSINGS)" CROSSED="$(CROSSED)"' --out doc/crossed.md

# a failed run still leaves its capture, which the table shows as a failure; the runs need the model and
# the extracted ring that all builds
$(CROSSED_RUNS): SHELL := /bin/bash
$(CROSSED_RUNS): build/crossed/%.txt: | all
	@mkdir -p $(@D)
	@echo "crossed: $(*F) at $(*D)"
	@TIMEFORMAT='cpu_s = %U + %S'; \
	{ time $(SIGNOFF) sim crossed/$(basename $(*F)).toml $(subst .,,$(suffix $(*F))) \
	  $(crossed_options_$(subst .,,$(suffix $(*F)))) --corner $(*D) -j 1 --out build/crossed/$*; \
	  echo "exit = $$?"; } > $@ 2>&1 || true

plots: venv
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_eye.py
	$(PYTHON) tools/plot_training.py
	$(PYTHON) tools/plot_layout.py

include mk/eye.mk

$(EYE_PHASE_RUNS) $(EYE_PRBS15_RUNS): | venv

clean:
	rm -rf build

help:
	@echo "make lane        the model and the transistor lane at typ, with its progress (about 18 CPU minutes)"
	@echo "make test        build, unit tests, signoff run on the ring and the slice, CPU table, pending list"
	@echo "make unit        build and the unit tests alone"
	@echo "make cpu         CPU table of the last signoff run of each configuration"
	@echo "make crossed     every block's short bench at the crossings, into doc/crossed.md"
	@echo "make eye-phases  the eye at slow over every pair of aggressor phases, into doc/eye_phases.md"
	@echo "make eye-prbs15  the eye at slow with PRBS15, into doc/eye_phases.md"
	@echo "make plots       the plots in doc/plots"
	@echo "make clean       removes build/, the environment included"
