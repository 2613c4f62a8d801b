ROOT = ../..
RTL = $(ROOT)/rtl
SOURCES = $(addprefix $(RTL)/,$(shell $(MAKE) -s -C $(RTL) sources))
BUILD = $(ROOT)/build/logic

.PHONY: all bench reset cosim clean

all: bench reset

# the pass line is required as well as the exit status, so a crash of vvp fails too
bench: $(BUILD)/tb_rx_logic.vvp
	vvp -n $< | tee $(BUILD)/bench.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/bench.log

reset:
	python3 $(ROOT)/benches/logic_reset.py

$(BUILD)/tb_rx_logic.vvp: tb_rx_logic.sv $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s tb_rx_logic -o $@ tb_rx_logic.sv $(SOURCES)

cosim:
	python3 cosim_smoke.py

clean:
	rm -rf $(BUILD)
