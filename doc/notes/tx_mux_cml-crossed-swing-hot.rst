.. ==============================================================================
.. tx_mux_cml-crossed-swing-hot.rst  output swing at ff, 1.14 V, 125 C
.. ==============================================================================

tx_mux_cml: swing below 0.55 V at ff, 1.14 V, 125 C
===================================================

At ff, 1.14 V, 125 C with bcs passives the data mux testbench gives a
single-ended swing of 0.545 V at edge code 0 and 0.549 V at code 1, against
the 0.55 V that a CML latch needs in this kit. Codes 2 and 3 give 0.551 and
0.552 V. The load is 211 ohm there (bcs rppd at its hottest) against 255 ohm
with wcs rppd at tt, and the tail carries 2.58 mA, so the swing follows the
load's sheet corner and the supply. Every other crossing gives 0.569 V or
more. tx_clkgen's CML clock, built the same way, keeps 0.556 V at this
crossing.

The mux belongs to the edge-code work of this issue, so the finding was
passed on to that work and the cell was not changed here. A tail that
follows the rppd load (a bias from a resistor of the same unit) would hold
the swing against the sheet corner.
