============================================
model: threshold law taken as a single step
============================================

The model took the error sampler's threshold as one linear step, measured
from code 64 to code 127, and the sampler trims and the taps as linear steps
between their end codes. The logic was trained on that model. The threshold DAC
of rx_slicer steps back at its carries, and vref_engine centres the sum of the '1' and '0' threshold codes on 128, so a
law that is not symmetric about code 64 moves vref off the eye centre. The
model could not show it, and neither could the lane, whose codes come from
the model's bring-up.

1. Cause
========

The slicer run measured the threshold at codes 64 and 127 alone, and the
model extended that step over the whole code range. The code pins of every
block run were tied to the rails through 1 ohm, where the placed logic
drives them through sg13g2_buf_1.

2. Fix
======

The block runs now measure every code law at code 0, both sides of each
major carry and full scale, with the code pins driven by the kit's
sg13g2_buf_1 and the flow's 10 fF, and the model reads each law piecewise
linear between the measured codes (model datasheet, Section 2.1). The
typical set (tt, schematic) puts the threshold at -97.0 and -123.6 mV at
codes 31 and 32, and at 130.1 and 107.0 mV at codes 95 and 96, so the DAC
steps back by 26.6 and 23.1 mV at its 5-bit carries, against a mean step of
3.44 mV. With its pins tied to the rails the same DAC steps back at 63/64
instead, by 42 mV at tt and slow, because the switch gates then do not
bounce with r and p.

The logic bench holds the effect on vref with a case on the error sampler's
laws as measured at slow, which fails where vref ends more than 3 mV from the
eye centre. On the former cell, with its laws at slow measured through the
logic's buffers (commit 6be51dc), the case ended at vref code 18 with the
mean levels at threshold codes 78 and 49, 2.3 mV below the eye centre. The
law there steps back at 31/32 and 95/96 and rises by 13.7 mV at 63/64, and
the levels sit clear of those carries. The mended cell of rx_slicer, whose
switch gates are held by local inverters, replaces it (Section 2.1 of the
model datasheet gives its laws).
