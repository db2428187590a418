=================================================
rx_clk: range off centre at fast with new drivers
=================================================

The complementary drivers bring cksb's rising edge earlier against cks's
than the first cell's buffers did, so the duty at code 32 rose by about
1.5 % at every corner. With the fixed set-ramp units lowered to keep the
insertion delay at slow, the range at fast moved up, and code 0 gave
40.12 % against the 40 % of the block budget (short run at fast, 50 %
input). The range at fast is only about 21 % wide, so its centre must stay
within about 0.5 % of 50 %.

The input inverter that starts the reset ramp was widened from 2u/4u to
8u/16u. Its delay is what the fixed units on the set ramp stand for, so the
centre no longer needs a heavier set ramp, and the units were made 7 %
larger in total to widen the range. Code 0 then gave 39.46 % and code 63
61.50 % at fast, with the insertion delay at slow kept at about 345 ps at
the corrected code for 50 % input.
