===============================
rx_slicer: trim step spread
===============================

The trim and threshold units are nmos devices of near-minimum width with their
gates switched to vdd. Their current follows vdd, the threshold voltage and the
temperature, while the input pair's gm, which turns a unit's current into an
input-referred step, does not move with them. The trim step measured 0.5 mV at
fast, 0.8 mV at tt and 1.8 mV at slow, and the threshold step 1.7, 2.7 and
3.9 mV. Slow misses the 1.5 mV trim step and fast misses the +-160 mV
threshold range. The widths were also fitted once and overshot, because the
current per width of these narrow devices changes steeply between 0.15 and
0.3 um.

The units on the inp side move the threshold about twice as far as those on the
inn side, which was not explained in the time available.

Units whose current is a fraction of the tail current, mirrored from a bias
that tracks the input pair, would hold the step across corners. This has not
been built.
