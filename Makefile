SIGNOFF ?= signoff
CONFIG  := signoff/gauro.toml
PYTHON  ?= python3

.PHONY: all channel logic unit signoff test lane plots clean

all: channel logic

channel:
	$(PYTHON) channel/gen_channel.py --check channel/package_trace.sp

logic:
	$(MAKE) -C rtl

unit: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C tests/logic

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: unit
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

lane: all
	$(SIGNOFF) sim $(CONFIG) lane --corner typ

plots:
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_eye.py
	$(PYTHON) tools/plot_training.py

clean:
	rm -rf build
