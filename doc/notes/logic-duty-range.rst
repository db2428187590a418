=====================================
logic: duty search at an end code
=====================================

With a 58 % input the typical model's pins reach only 47.25 % at duty code 0.
A detector 3 % high (trips 47 and 53 %) makes the straight search look for
47 %, so it runs to code 0 without a toggle, and a detector 3 % low does the
same to the swapped search. Both cases of the logic testbench (``signoff sim
signoff/biaxo.toml logic`` at commit 1a2bb5a) keep code 8, the rounded mean
of 0 and 15, which gives 50.17 % at the pins, and both set DUTY_RANGE with
PASSED.DUTY at 0.

1. Cause
========

A 58 % input read by a detector 3 % high asks for 11 % of correction, and
rx_clk is built for 10 %. The design review found the same at fast with a
42 % input, where the straight search ends at code 63 and the mean still
gives about 49.7 %. The search that ends at the end code is short of its
toggle, so its mean rests on a clipped code and is not proven.

2. Outcome
==========

The logic keeps the mean and sets the range flag, as the plan asks, and
training does not depend on PASSED.DUTY. Nothing in the logic was changed.
On the typical model both searches stay inside the range for inputs from 42
to 58 % while the detector's offset stays below 2.75 % (47.25 % at code 0
with 58 % input, 54.72 % at code 63 with 42 % input). A larger offset needs
a wider correction range of rx_clk or a smaller detector offset.
