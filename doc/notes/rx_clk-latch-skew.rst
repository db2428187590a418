=====================================
rx_clk: latch outputs one gate apart
=====================================

The first complementary cell set a nor latch from the two trip nodes and
drove cks and cksb from its outputs through equal inverters, with a pair of
1u/2u cross-coupled inverters between the clocks. A latch's second output
switches one gate after its first, and here that gate is a nor's stacked
pmos. Each clock fell 113 to 137 ps after the other rose at tt and 158 to
189 ps at slow, so the shortest phase was 322 ps at slow. The insertion
delay at code 32 grew by 23 ps at tt, 25 ps at slow and 19 ps at fast.

A latch made of the trip nodes themselves, each reset by the other, was
tried next. The reset node fell 98 ps after the set node rose at tt,
because it is pulled down through a stack of two 1 um nmos devices that
cannot be widened without fighting the ramp's pmos at the trip. The clocks
were still 76 to 137 ps apart.

Cross-coupled inverters strong enough to close a gap of one gate would fight
the drivers on every edge and slow the sampling edge by about half the gap.
The latch was dropped, and each clock got a separate pull-up and pull-down
driven from the two trip nodes (the complementary-clock note).
