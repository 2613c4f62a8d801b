# Eye bench run time

The first transient of the eye bench ran at a fixed 2 ps step with the sparse solver and saved every node. It had covered 65 ns after 14 CPU minutes, against a budget of about 3 minutes a corner. The channel and the CTLE alone took a fifth of that time, and the eight clocked slicers with their buffers and loads the rest, almost all of it in device evaluation.

The transient now uses KLU, a 10 ps print step with a largest internal step of 40 ps, and saves only the four nodes that the measurement reads. The step control still shortens the step around every edge (about 1900 steps in 20 ns). The run of 136 bits takes 2.5 to 3.3 CPU minutes a corner on a loaded machine, which leaves room for one aggressor seed only.

The transmitter's lines are now behavioural sources (`pwl(time, ...)`), whose corners set no breakpoints, and the bench's runs go through the project's ngspice runner. A corner then takes 3.0 to 3.7 CPU minutes in all (183 s at slow, 202 s at typical, 224 s at fast), inside the 5 minutes of the budget.
