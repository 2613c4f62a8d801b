# Asynchronous resets that never fire in simulation

With por_n declared low from time zero, Icarus sees no falling edge, so no flop with an asynchronous reset is ever reset. While the ring is stopped no clock edge comes either, and every rx output stays unknown.

Both logic testbenches drive por_n from unknown to low at 1 ps, as the adc bridge of the co-simulation does when ngspice starts. The reset test counts an output only after that edge.
