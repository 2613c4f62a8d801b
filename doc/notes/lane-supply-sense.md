# Sign of the block supply currents

The lane feeds every block through a 0 V sense source. These were first placed from vdd to the block's supply net, so ngspice reported a positive current while the block drew current, the opposite of a supply source. The energy measurement negates supply currents, so the total came out negative and the measurement refused it. The sense sources now run from the block's net to vdd, so they read negative while the block draws current, as a supply does.
