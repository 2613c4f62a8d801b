# Unknown states from the adc bridge

An adc_bridge with `in_low` below `in_high` reports an unknown level while an input crosses the band between them. Icarus takes 0 to x and x to 1 as two rising edges, so every clock edge into the logic would clock it twice.

The bridges in rx_logic_io use one threshold for both levels (0.6 V), so a digital input is never unknown. The kit buffers in front of the bridges keep the edges fast at every corner, and 0.6 V sits within 30 mV of mid-supply from 1.14 to 1.26 V.
