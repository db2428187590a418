==================================
rx_dutydet: slow averages
==================================

The first averages were 20 kohm with 0.4 pF and 40 kohm with 0.4 pF on
each side, 32 ns of lag in all and a 1 GHz ripple of 0.3 mV on the
difference. The averages then took about 150 ns to settle a step from a
start 40 mV away, and a trip measurement on a ramp of the spacing needed
about 400 ns of simulated time a swap state, about 6 CPU minutes at tt at
0.5 CPU s a ns.

Both resistors were halved (10 and 20 kohm, 16 ns of lag). The ripple on the
difference grew to about 3 mV peak to peak, against the 14 mV that 0.5 %
of duty makes, and a step of 38 mV now settles to 1 mV in about 60 ns. The
comparator samples the ripple at a fixed phase of the 1 GHz clock, and that
phase moves by half a period with the swap, so the ripple reads as an
offset that the chopped search keeps. At the sampling phase of the bench it
was 0.75 mV, or 0.03 % of duty.
