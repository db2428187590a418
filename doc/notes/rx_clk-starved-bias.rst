================================
rx_clk: current-starved ramps
================================

The duty trim was first planned as a current-starved ramp, its current
mirrored from an rppd resistor into a diode-connected nmos (w 1u, l 0.5u).
The reference came out at 33 uA at slow, 44 uA at tt and 57 uA at fast,
because the resistor carries only vdd less one gate-source voltage and both
terms move with the corner. A trim range of 10 % at fast would then have
given steps near 0.8 % at slow, against the 0.5 % limit.

The ramps are instead an rppd resistor discharging MOS gate capacitance
through a switch at full gate drive. Their crossing time moves only a few
percent from fast to slow (154 ps at fast and 160 ps at slow for the full
bank), because rppd and the gate capacitance move in opposite directions.
What is left of the corner spread comes from the latch that detects the
ramp.
