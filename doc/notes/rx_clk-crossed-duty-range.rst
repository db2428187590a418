.. ==============================================================================
.. rx_clk-crossed-duty-range.rst  duty range with fast passives and hot
.. ==============================================================================

rx_clk: duty range short with bcs passives
==========================================

At two crossings the duty at code 0 stays above the 40 % of the block budget.
At ff, 1.14 V, 125 C with bcs passives code 0 gives 41.3 % and code 63 gives
60.3 %. At tt with bcs resistors and capacitors code 0 gives 40.2 % and code
63 gives 62.1 %. The block still corrects the input: at ff, 1.14 V, 125 C
the codes for 42, 50 and 58 % input are 55, 29 and 2, and each gives 49.9 to
50.1 % at the slicer pins. Code 2 for 58 % input leaves almost no room for a
skew between the cks and cksb paths at that crossing.

The range is 63 steps of two capacitor units, each unit an rppd ramp resistor
into gate capacitance. rppd at its bcs corner and at 125 C is at its lowest,
so a unit is 1.51 ps at ff, 1.14 V, 125 C against 1.87 ps at tt, and the span
shrinks to 19.0 % of the period. Its centre is set by the input inverter
that starts the reset ramp, a gate delay that is largest when hot at 1.14 V,
less the 13 fixed units on the set ramp, an RC delay that is then smallest.
The centre therefore sits at 50.8 %, and the low end misses.

A unit 8 % larger would widen the span enough at every crossing, with a mean
step of 0.47 % at ss, 1.14 V, -40 C against the 0.5 % budget. It also adds
about 8 ps of insertion delay there, where the crossing already gives
350.9 ps against the 351.4 ps limit. Re-centring by more fixed units costs
insertion delay in the same way. A mend therefore needs both ramps started
by ck_in itself, so that no gate delay sets the centre, which changes the
corrector's topology, its law in the model and the duty codes that the logic
finds. No change was made, and the miss is listed.
