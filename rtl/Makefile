SOURCES = rx_logic.sv sequencer.sv frequency_search.sv register_block.sv freq_counter.sv handshake.sv reset_sync.sv \
          bit_sync.sv word_capture.sv bang_bang.sv loop_filter.sv rx_monitor.sv prbs_generator.sv \
          prbs_check.sv
BUILD = ../build/rtl

.PHONY: all cosim lint sources clean

all: cosim

cosim: $(BUILD)/rx_logic_cosim.vvp

$(BUILD)/rx_logic_cosim.vvp: sim/rx_logic_cosim.sv $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s rx_logic_cosim -o $@ sim/rx_logic_cosim.sv $(SOURCES)

lint:
	verilator --lint-only -Wall --top-module rx_logic $(SOURCES)
	iverilog -g2012 -Wall -s rx_logic -o /dev/null $(SOURCES)

sources:
	@echo $(SOURCES)

clean:
	rm -rf $(BUILD)
