SIGNOFF ?= signoff
CONFIG  := signoff/gauro.toml
PYTHON  ?= python3

.PHONY: all channel logic model unit signoff test cpu lane plots clean

all: channel logic model

channel:
	$(PYTHON) channel/gen_channel.py --check channel/package_trace.sp

logic:
	$(MAKE) -C rtl

model: logic
	$(MAKE) -C model

unit: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C tests/logic
	$(MAKE) -C model test

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: unit
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory cpu; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# cpu time of every bench run that signoff left, from the figures the benches print
cpu:
	@$(PYTHON) tools/cpu_times.py $(wildcard build/signoff/*/) || echo "cpu: some runs printed no CPU figure"

lane: all
	$(SIGNOFF) sim $(CONFIG) lane --corner typ

plots:
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_eye.py
	$(PYTHON) tools/plot_training.py

clean:
	rm -rf build
