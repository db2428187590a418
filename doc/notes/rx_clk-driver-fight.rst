=======================================
rx_clk: pull-up held on by a late reset
=======================================

In the first split drivers the pull-up pmos of each clock was driven by an
inverter from its own trip node, so it stayed on until that node was reset
in the other half of the input period. The reset waits for the ramp to be
precharged and for a stack of two 1 um nmos devices, about three gates after
the input edge. At slow with code 26 that is after the other ramp has
tripped, so the other trip node's pull-down fought a pmos that was still
on, and each clock fell 69 ps after the other rose.

Widening the reset stack and the inverters' pmos devices closed the gap to
within 18 ps, but the added gate and drain load on the trip nodes cost 25
ps of insertion delay at slow (368 against 344 ps), because each trip node
is pulled up by a 6 um pmos from a slow ramp.

The pull-up is instead driven by a nand of the trip node and its own half
of ck_in, as the first cell's buffer was. The next edge of ck_in releases it
within one gate, before the other ramp can trip, and the trip node carries
no more load than before.
