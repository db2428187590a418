========================================
rx_slicer: toggling with a steady input
========================================

The first cell with the larger pair drove the NAND latch straight from on and
op, as the previous cell did. With a steady input the slicer decided 1, 0, 1,
0 on successive edges for every input from 3 mV below its threshold to 1 mV
above it (scratch sweep at tt, code 32, 17 levels). The alternating inputs of
the resolution test hid it, as a slicer that toggles answers every pair
correctly.

The held state loads on and op unequally. Before each edge on and op differ
by a few microvolts that follow the previous decision, and the latch gates on
them are biased by the held q and qb, so each decision leans towards the
opposite of the last one.

One inverter now follows each of on and op, and the latch is a NOR latch
driven by the two inverter outputs. Both inverters start every decision from
the same state. The sweep then gives a clean step from all 0 to all 1 within
0.4 mV. The inverter costs about 20 ps, which the NOR's one-gate falling edge
and a small pull-up on qb recover (355 ps at slow with the 4u/0.13u
regeneration pair, 369.5 ps with the final one).
