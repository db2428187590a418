=======================================
rx_clk: cks stuck high at slow, code 63
=======================================

With a 1.47 kohm ramp resistor, the testbench failed at slow because cks
never fell at code 63. The reset ramp then carries all 63 units, and at
slow the latch tripped on it about 330 ps after ck_in fell. The set ramp,
started 500 ps after ck_in fell, set the latch again before cks had left
the high level, so cks only dipped.

The ramp resistor was cut to 1.3 kohm and the ramp-side latch pmos widened
from 3u to 4u, so that the latch trips earlier on the ramp. Code 63 at slow
now gives a spacing of 70.9 % with full swings. The mean step at slow fell
from about 0.54 % to 0.506 %, still just over the 0.5 % budget.
