# Cosim wrapper ports wider than 32 bits

The first wrapper of rx_logic for ngspice d_cosim had one 65-bit output vector. Under Icarus (`simulation="ivlng"`) a port of 40 bits stalled the transient at its first step, and ports of 64 and 65 bits ran but never moved the bridge outputs. Ports of up to 32 bits work, and several ports are concatenated in declaration order.

The wrapper now has one 20-bit input vector and three output vectors of 17, 24 and 24 bits (control, trims of slicers 0 to 3, trims of slicers 4 to 7), in pin order. The single-vector rule matters for Verilator's port reordering and is kept for the input.
