SIGNOFF ?= signoff
CONFIG  := signoff/gauro.toml
RING    := signoff/ring.toml
KLAYOUT ?= klayout
PYTHON  ?= python3

.PHONY: all channel logic model layout extracted unit signoff test cpu lane plots clean

all: channel logic model extracted

channel:
	$(PYTHON) channel/gen_channel.py --check channel/package_trace.sp

logic:
	$(MAKE) -C rtl

model: logic
	$(MAKE) -C model

# the kit's PCells load from KLAYOUT_PATH; the GDS is built, never committed
layout:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/ring.py

# magic's netlist of the drawn ring with its fingers merged, which the benches simulate
extracted: layout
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
	$(MAKE) --no-print-directory cpu; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# cpu time of every bench run that signoff left, from the figures the benches print
cpu:
	@$(PYTHON) tools/cpu_times.py $(wildcard build/signoff/*/) || echo "cpu: some runs printed no CPU figure"

lane: all
	$(SIGNOFF) sim $(CONFIG) lane --corner typ

# each block's short bench at the crossings of crossed/corners.toml, outside CI; make -j2 crossed
# CROSSED=gauro.eye runs a subset, and every run's capture is read back into doc/crossed.md
CROSSINGS ?= slow_cold fast_hot fast_hot_low slow_cold_bcs fast_cold_wcs
CROSSED   ?= ring.ring gauro.ring gauro.idac gauro.eye gauro.slicer gauro.demux
crossed_options_slicer := --samples 0
CROSSED_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach entry,$(CROSSED),build/crossed/$(crossing)/$(entry).txt))

.PHONY: crossed $(CROSSED_RUNS)

crossed: $(CROSSED_RUNS)
	$(PYTHON) tools/crossed_table.py build/crossed --crossings "$(CROSSINGS)" --benches "$(CROSSED)" \
	  --command 'make crossed CROSSINGS="$(CROSSINGS)" CROSSED="$(CROSSED)"' --out doc/crossed.md

# a failed run still leaves its capture, which the table shows as a failure
$(CROSSED_RUNS): SHELL := /bin/bash
$(CROSSED_RUNS): build/crossed/%.txt:
	@mkdir -p $(@D)
	@echo "crossed: $(*F) at $(*D)"
	@TIMEFORMAT='cpu_s = %U + %S'; \
	{ time $(SIGNOFF) sim crossed/$(basename $(*F)).toml $(subst .,,$(suffix $(*F))) \
	  $(crossed_options_$(subst .,,$(suffix $(*F)))) --corner $(*D) -j 1 --out build/crossed/$*; \
	  echo "exit = $$?"; } > $@ 2>&1 || true

plots:
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_eye.py
	$(PYTHON) tools/plot_training.py
	$${PYTHON_EXE:-python3} tools/plot_layout.py

clean:
	rm -rf build
