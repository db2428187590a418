===============================
rx_slicer: trim step spread
===============================

The first trim and threshold units were near-minimum nmos devices whose gates
were driven from AND and NOR gates of the code. Their step varied by more than
three times over the corners (trim 0.5, 0.8 and 1.8 mV at fast, tt and slow),
and the units on p moved the threshold about twice as far as those on r.

Both came from the code lines. A unit that conducts couples its gate to the
common source, which falls by about 0.5 V at every rising clock edge, so a gate
driven by a small logic gate dips during the decision and the unit's current
drops by an amount that depends on the driver and on the corner.

Each unit now has its gate at vdd and a short code switch in series on the
drain side. The code line only turns the switch fully on or off, and the unit's
current follows the same common source as the input pair. The trim step is now
0.81, 0.87 and 1.21 mV at fast, tt and slow, and the two sides of the middle
code agree within 10 %.
