# CTLE tail out of saturation

The first CTLE drew its tails from mirror units of 8 µm / 0.5 µm, and the first bias resistor set 185 µA instead of 100 µA. The tails then carried 1.35 mA a side at typical with 0.18 V across them against a saturation voltage of 0.24 V, so the tail current followed the source node and the input common mode instead of the bias.

The bias resistor was lengthened so that the core sets 50 µA (the CTLE current later moved to its own loop in the bias block), and the mirror unit was widened first to 16 µm and then to 24 µm / 0.5 µm. At the slow corner the tails now carry 0.65 mA a side with 0.24 V across them against a saturation voltage of 0.17 V.
