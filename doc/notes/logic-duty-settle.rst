==========================================
logic: duty search ahead of its detector
==========================================

The duty engine waited CAL_SETTLE cycles after each code change, the wait of
the sampler engines, 16 word clock cycles (128 ns) at reset. rx_dutydet's
decision is valid only within 200 ns of a change of the spacing. The model's
detector answered at once, so the logic testbench could not see the
shortfall.

1. Failure
==========

With the testbench's detector answering from the duty code and duty_swap of
200 ns before, the chopped search at 42 % input with a detector 3 % high
(trips 47 and 53 %) ended at codes 44 and 60 and kept 52, where the same two
searches on the model end at 43 and 59 and keep 51. The runs were made with
``biaxo.harness.duty_step`` on the typical model in a scratch folder, with
DUTY_SETTLE written in place of the reset value.

=================  ========  ========  ====
Wait (cycles)      Straight  Swapped   Kept
=================  ========  ========  ====
16 (128 ns)        44        60        52
24 (192 ns)        43        59        51
27 (216 ns)        43        59        51
=================  ========  ========  ====

2. Cause
========

duty_q passes two flops, so the first decision of a vote shows the detector
as it was the wait's length after the code change. At 16 cycles the
first votes after each step took the decision of the previous code, so each
search stopped one code late. At 24 cycles the majority of seven decisions
hid the stale ones, which the detector's specification does not promise.

3. Fix
======

The duty engine waits DUTY_SETTLE cycles, a register of its own with a reset
of 32 cycles (256 ns). The sampler engines keep CAL_SETTLE. The testbench
keeps the 200 ns delay of the detector, so a wait that is too short shows as
a miss of the duty cases, whose end codes are compared exactly with the
model's.
