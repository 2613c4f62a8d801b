ROOT = ../..
RTL = $(ROOT)/rtl
SOURCES = $(addprefix $(RTL)/,rx_logic.sv register_block.sv reset_sync.sv bit_sync.sv \
          word_capture.sv bang_bang.sv loop_filter.sv prbs_check.sv)
BUILD = $(ROOT)/build/logic

.PHONY: all bench cosim clean

all: bench

# the pass line is required as well as the exit status, so a crash of vvp fails too
bench: $(BUILD)/tb_rx_logic.vvp
	vvp -n $< | tee $(BUILD)/bench.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/bench.log

$(BUILD)/tb_rx_logic.vvp: tb_rx_logic.sv $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s tb_rx_logic -o $@ tb_rx_logic.sv $(SOURCES)

cosim:
	python3 cosim_smoke.py

clean:
	rm -rf $(BUILD)
