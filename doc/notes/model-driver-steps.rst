=======================================
model: driver steps at slow edge codes
=======================================

The driver's current steps were first normalised between the mean over 100 to
60 ps before the input pair's crossing and the mean 400 to 500 ps after it.
With the data mux at edge codes 2 and 3 the main current starts to move more
than 100 ps ahead of the crossing, so the level taken as the start already
held part of the step: the main current came out at 7.24 mA at code 3 against
8.00 mA at code 0, and the shapes started at -0.18.

The window now opens 500 ps ahead of the crossing, before the mux's deselected
input changes (its kick on the output, about 5 % of the step at tt, is kept as
part of the step), and the steps are 1.5 ns apart so that each settles inside
its own window. The main current is 7.97 to 8.03 mA at every edge code at tt.

A first deck drove all six data inputs of the driver from their own data mux
and took 35 CPU s an edge code. The four canceller taps are cells identical to
the post tap, and their bench sources reproduce the mux's edge, so only the d
and dd muxes are kept, and each tap's unit comes from operating points. An
edge code now takes 13 CPU s.
