.. ==============================================================================
.. tx_ser-crossed-settle-cold.rst  mux input settling at ss and -40 C
.. ==============================================================================

tx_ser: mux inputs settle late at ss and -40 C
==============================================

At ss, 1.14 V, -40 C with wcs passives the serial path testbench gives
105.1 ps of settling before the select edge against the 150 ps budget, with
no bit error and 201.8 ps of hold margin. Every other crossing gives 212 to
239 ps. The cause is that of the miss at the slow corner (95.6 ps there):
the retiming latches on ck1g use the half period at ss and 1.14 V, and the
temperature changes the figure by less than 10 ps. The mend proposed for slow,
a later CML clock against ck1g or a faster launch latch, covers this crossing
as well. No change was made, and the miss is listed.
