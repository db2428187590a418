tx_bias: trim switch drop at the top bit
========================================

The first trim bits switched their PMOS units through one PMOS switch of w 1 um and l 0.13 um each. At code 32 the top bit carries 53 uA, and its switch dropped 0.4 V, so the unit sources of that bit ran at 0.31 V of drain-source voltage. The top bit then gave 2 % less than 32 units, and the step from code 31 to 32 was 0.023 mA against 0.061 mA elsewhere (0.37 of a step) in the tx_bias testbench at the typical corner.

The switch is now m times a w 0.3 um device, with m equal to the bit's unit count, so every switch runs at the same current density and drops a few mV. The smallest step at typical is now 0.85 % against a mean of 0.87 %.
