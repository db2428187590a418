=================================================
model: sampling edges 41.9 ps late at 58 % input
=================================================

The first model bench with bring-ups at 42 and 58 % input (``signoff sim
signoff/biaxo.toml model --corner slow`` at commit 28345c7, before the
complementary sampler clocks) found duty code 4 for a 58 % input and code 27
for 50 %. The sampling instant came 41.9 ps later at 58 % input, over the
40 ps of the rx_clk budget, and 39.0 ps earlier at 42 % input. The model's
eye lost 4.6 mV at 58 % input.

1. Cause
========

The former cell had equal capacitor units on its set and reset ramps. Once
the corrected code is found, the sampling edges then move by about half of
the input's duty error, 40 ps for 8 % of a 1 ns period.

2. Fix
======

The complementary cell makes the set ramp's unit 0.85 of the former unit
and the reset ramp's 1.3, so a code step moves cksb about 1.5 times as far
as cks (rx_clk datasheet, Section 1). On it the same bench gives +31.7 ps at
58 % input and -35.7 ps at 42 % (commit a8ae7fd). The model's clock run now
also keeps the delays at 42 and 58 % input, which at slow put the 58 % edge
3.7 ps earlier than the 50 % table alone.
