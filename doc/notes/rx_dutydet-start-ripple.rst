=====================================
rx_dutydet: start of a short run
=====================================

The decision and trip decks start the averages near their settled values
(.ic), so that a decision costs a few ns where settling costs about 80 ns.
Three starts were tried.

The means of the two RC drivers' outputs over one period, taken in a short
first run, missed the settled difference by a third (20 mV against 31 mV
at 48.9 % and tt), so the rppd of the first stage does not pass the mean of
its drive exactly.

Setting both stages at vdd x (0.54 +- 1.19 x (D - 0.5)), the common mode
and gain of the averages settled over 80 ns at tt, still moved the
difference by 14 mV in the first 5 ns. The first stage carries about 65 mV
of 1 GHz ripple on each side, and a start at its mean, at the instant where
the latch has just been set, is a step of half that ripple. In the trip
deck that step read as a common offset of 0.33 % of duty in both swap
states.

The decks now run 3.2 ns once at s = 0 before the decisions, read the ripple
of each averaging node at the start phase (the node at 2 and 3 ns, less its
mean over that period), and add it to the start. The difference at the
decisions of 49.5 and 50.5 % then stays within 0.5 mV of the settled
14.3 mV, and the trips of the typical detector move to within 0.07 % of
50 %.
