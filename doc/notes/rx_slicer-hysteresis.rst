==============================
rx_slicer: latch hysteresis
==============================

The first slicer drove the top nmos of each NAND of the SR latch from the
StrongARM outputs. With +-10 mV alternating at the input, q stayed at 1 at the
typical corner. The input capacitance of a top-of-stack device depends on
whether the device below it conducts, which the held state decides, so the two
StrongARM outputs were loaded unequally and the comparator carried more than
10 mV of state-dependent offset.

The comparator outputs now drive the bottom nmos of each stack. Its source is
at vss and its drain is pulled to vss in reset, so its load no longer depends
on the held state, and the slicer follows +-3 mV alternating inputs.
