.. ==============================================================================
.. rx_front-crossed-vref.rst  vref range and step at the crossings
.. ==============================================================================

rx_front: vref range and step at the crossings
==============================================

The vref divider's step follows the supply, so the crossings at 1.14 V
(ss at -40 C and ff at 125 C) give a step of 1.904 mV and a range of 30.5 mV,
and the crossings at 1.2 V give 2.007 mV with the typical rppd. The passives'
corner moves the step by about half a percent as well: with tt transistors at
1.2 V it is 1.998 mV with wcs rppd and cap_cmim (range 31.97 mV, missed) and
2.017 mV with bcs (step missed). So no crossing meets both rows.

The pad's mean against vref at code 16 spans -12.4 to +18.3 mV over the
crossings, and the centring codes are 6 to 22, so the code still reaches the
centre everywhere with at least 6 codes to spare. The cause and the possible
mends are those of the misses at the locked corners. No change was made.
