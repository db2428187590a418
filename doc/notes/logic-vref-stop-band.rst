.. ==============================================================================
.. logic-vref-stop-band.rst  vref stop band and the duty time-out case
.. ==============================================================================

logic: vref stop band and the duty time-out case
================================================

Once the typical set was made again with rx_clk's quadrature delay,
``signoff sim signoff/biaxo.toml logic`` failed 2 of its 23 cases. Every
case had passed on the set before.

vref_law_slow ended vref 4.0 mV below the model's eye centre at vref code
18, against its 3 mV budget, with the mean levels at threshold codes 77 and
50. The case was run again alone, and the model was read at its final
codes (error sampler on the slow threshold law, even sampling instant):

==============================================  ==========
Quantity, relative to vref                      mV
==============================================  ==========
Mean '1' level                                  +65.3
Mean '0' level                                  -61.7
Midpoint of the mean levels                     +1.8
Lowest '1' and highest '0'                      +62.9, -54.9
Eye centre                                      +4.0
==============================================  ==========

The mean levels sat at threshold codes 77.8 and 50.8 on the law, a
midpoint 0.3 of a code above 64. The vref step stopped once the midpoint was
within half a threshold code of 64, and on the slow law half a code is
about 2.7 mV while a vref step is 2 mV, so vref could stop more than one
step from the midpoint. That left 1.8 mV. The other 2.2 mV lie between the
midpoint of the mean levels and the eye centre. At the new sampling phase
the '0' level spreads further towards the centre than the '1' level, so the
mean levels no longer straddle the eye symmetrically.

The vref engine now steps until the midpoint changes side of code 64 and
then keeps whichever of the last two vref codes left it nearer, which
brings vref within half a vref step of the midpoint without a scale of the
threshold DAC. The case then ends at vref code 19, 2.0 mV below the eye
centre, and the bring-up case also ends at code 19. The centring criterion
itself, the mean levels, is unchanged. Centring on the eye's inner levels
would also remove the 2.2 mV, but it needs many more words per level and was
not tried.

duty_search_timeout set CAL_TIMEOUT to 200 cycles, which had stopped both
duty searches four codes from 32. On the new typical set the searches head
for codes 20 and 36, so the swapped search reached its end code 36 in the
step where it timed out, and the case no longer saw a search cut short. Run
alone with 100, 115, 130, 150, 170 and 200 cycles, the searches stopped at
30 and 34 (100 and 115), 29 and 35 (130 and 150) and 28 and 36 (170 and
200). The case now uses 115 cycles, two steps into each search, and keeps
its checks: both searches between 32 and their end codes, the time-out flags
set and the rounded mean kept.

With both changes ``signoff sim signoff/biaxo.toml logic`` passes all 23
cases, vref_law_slow at -2.0 mV.
