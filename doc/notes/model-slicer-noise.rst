==========================================
model: slicer noise at the latch's balance
==========================================

The first noise run held the slicer with its clock at vdd and both inputs
equal, and ngspice found the latch's balanced point with a symmetric first
guess. There p and r have discharged to about 15 mV, so the input pair sits in
deep triode with little gain, and the input-referred density came out at
630 nV/rtHz at 1 GHz, 43 mV rms over the noise bandwidth. Without the first
guess the operating point latched to one side (op minus on of -1.2 V).

The slicer is now held as a preamplifier: the clock is a DC level from 0.40 to
0.70 V, which keeps the input pair in saturation with p and r part way down,
and each level gets its own operating point and .noise run. The level that puts
p nearest half of vdd while op and on stay equal is used, 0.50 V at tt. Its
density at 1 GHz, 26 nV/rtHz, over 1 / (2 x aperture width) gives 2.6 mV rms at
tt. The tail carries only a part of its decision current at that level and the
reset devices load p and r, so the figure is on the high side, and the model
says so with its figures.
