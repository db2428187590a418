============================================
model: noise run between coarse clock levels
============================================

On the final data slicer the model's noise run gave 3.7, 6.0 and 16.3 mV
rms at tt, slow and fast, where the earlier cell gave 2.6, 2.1 and 1.4 mV.
At 16.3 mV the statistical eye at fast was closed.

The run holds the slicer at DC clock levels and takes the level whose drain
p lies nearest half of vdd. The levels were 50 mV apart. The final cell has
a 16 um tail and 6 um reset devices on p and r, so p falls much faster with
the clock level, and at fast it went from 0.98 V at 0.55 V of clock to
0.27 V at 0.60 V. The run took 0.55 V, where the input pair barely
conducts and its gain is low, so the input-referred density came out at
103 nV/rtHz.

The levels are now 10 mV apart (0.40 to 0.70 V, 31 operating points and
.noise runs, about 3 CPU seconds). The run then takes 0.54, 0.51 and 0.57 V
at tt, slow and fast, and gives 2.0, 3.0 and 1.5 mV rms (14, 25 and 10
nV/rtHz at 1 GHz over 20, 14 and 25 GHz of noise bandwidth).
