# Model: no reset at time zero

The first model runs never started the ring. The Verilated logic begins with every flop at zero, so with por_n low from the first evaluation no asynchronous reset saw a falling edge, the kick read low while the enable read high, and the model latched the ring as a ring enabled without its kick. The model now evaluates the logic once with por_n high and then drives it low at time zero, and it applies the latching rule only after por_n is released.
