=========================================
dcc: delay case beyond the range at 58 %
=========================================

The delay case puts two inverters ahead of the gate of cksb's pull-up in
rx_clk. The plan had taken about 25 ps for them, but in this process they
add 51 ps at tt and 72 ps at slow, measured at code 32 with 50 % input. At
slow with 58 % input the duty at code 0 rose from 46.40 to 53.11 %, both
searches of the logic ended at code 0 with the range status, and the final
run read 53.38 % against the 52 % of the duty row. With 42 % input the loop
corrected the same delay to 49.63 % at code 30.

The cause is the corrector's range, not the loop. At slow with 58 % input
the cell leaves 3.6 % below 50 % at code 0, so a skew of up to about 36 ps
on the rising edge of cksb can be corrected there, and at most about 56 ps
before the duty row itself is missed at code 0. Widening the range costs
insertion delay at slow (the rx_clk datasheet). No change was made, and the
delay case is kept as a recorded miss of ``make dcc-delay``.
