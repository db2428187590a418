==========================================
Channel: too little FEXT on the thin film
==========================================

The first cross-section put the same 6 um lines at 12 um pitch on 10 um of
build-up film. Its coupling coefficients were 0.39 (L) and 0.25 (C). With
the skin coefficient then in use (3.3 dB at 1 GHz) the network gave FEXT
peaks of 5.4 % of the aggressor's far-pad swing for a 60 ps edge and 4.1 %
for a 120 ps edge. The 120 ps figure misses the 5 %
that the channel must give at the driver's slowest edge.

The far-end crosstalk of microstrip grows with the difference between the
inductive and capacitive coupling, and that difference grows as the film
gets thicker beside the spacing. The film was raised to 20 um, which gives
0.51 (L) and 0.34 (C), and the skin coefficient was set again for 4.0 dB at
1 GHz. The peaks are now 8.1 % at 60 ps and 7.1 % at 120 ps.

The thicker film also raises the victim's self impedance from about 74 ohm
to 88 ohm. Part of the FEXT peak now comes from reflections at the 50 ohm
ends, so the peak falls about 400 ps after the drive, not at the direct
arrival near 160 ps.
