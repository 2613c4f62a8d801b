SOURCES = rx_logic.sv register_block.sv reset_sync.sv bit_sync.sv word_capture.sv \
          bang_bang.sv loop_filter.sv prbs_check.sv
BUILD = ../build/rtl

.PHONY: all cosim lint clean

all: cosim

cosim: $(BUILD)/rx_logic_cosim.vvp

$(BUILD)/rx_logic_cosim.vvp: sim/rx_logic_cosim.sv $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s rx_logic_cosim -o $@ sim/rx_logic_cosim.sv $(SOURCES)

lint:
	verilator --lint-only -Wall --top-module rx_logic $(SOURCES)

clean:
	rm -rf $(BUILD)
