=====================================================
model: data slicer that alternates near its threshold
=====================================================

The model's block runs on the first version of rx_slicer_data stopped with
"slicer mid toggles over 6 cycles". The ramp at the middle trim code moves
0.67 mV a cycle, and the sampler decided 1 and 0 in turn over six cycles
before it settled on 1. The measurement takes a threshold only where the
decisions change within three cycles, so no parameter set was written, and
the model and lane benches could not run at tt.

A slower ramp (0.1 mV a cycle, one sampler alone, tt, schematic) gave the
band over which each decision is the opposite of the last. It spans 4.9 mV
on the first rx_slicer_data (-4.2 to +0.7 mV) and 1.3 mV on the earlier
rx_slicer. The following table gives the band on copies of the cell changed
one way at a time, outside the project's cells.

=============================================  ==============
Copy of the first rx_slicer_data               Band (mV)
=============================================  ==============
as built                                       4.9
trim units removed                             6.5
4u/0.13u input pair and 12u tail               3.5
4u reset devices                               3.9
3u regeneration nmos                           5.3
20 fF more on each of p and r                  3.3
SR latch removed, op and on read directly      none
SR latch behind two inverters on op and on     none
=============================================  ==============

The cause is the SR latch. Its input devices hang on op and on, and their
load depends on the state that the latch holds, so each decision leaves the
next one biased the other way. The earlier cell's threshold DAC put about
14 um of fingers on p and r, which hid most of it. With the latch behind a
pair of inverters on each comparator output the sampler switched cleanly
within one 0.1 mV step, at -1.86 mV.

The fix belongs to the cell. The measurement's limit of three cycles is
kept, because a band that wide is not an offset that the model can hold.
The final cell drives its latch through one inverter on each comparator
output. On it the same slow ramp showed no band (a clean switch within one
0.1 mV step at tt, for the data slicer and the error sampler alike), and the
model's block runs found every threshold at tt, slow and fast.
