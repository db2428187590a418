==================================================
rx_slicer: regeneration pair in the offset budget
==================================================

With the 8u/0.26u input pair the offset sigma by the kit's mismatch figures
came to 10.5 mV, not the 6 mV expected from the pair alone. The threshold
sensitivities were taken by offsetting one device at a time (5 mV on its
gate, 1 % on its width, 2 nm on its length) and bisecting the first decision
at tt. The 4u/0.13u regeneration nmos moved the input threshold by 1.17 mV a
millivolt of its threshold, so it alone gave 9.0 mV as a pair. With the 16 um
tail the input pair is far above threshold and integrates with a gain of
about one before the regeneration nmos turn on.

The capacitive trim's fixed load units and the pmos trim units lowered that
sensitivity to 0.64 (longer integration at the same current). The
regeneration nmos are now 6u/0.2u (1.2 um2), whose sensitivity is 0.67 and
whose pair contributes 3.4 mV. The sigma is then 6.0 mV, within the 6 mV
budget but not the 5.5 mV aimed for, and clock-to-q at slow rose from 361 to
369.5 ps against the 377 ps limit.
