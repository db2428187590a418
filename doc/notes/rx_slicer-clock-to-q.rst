============================
rx_slicer: slow clock-to-q
============================

The slicer misses its clock-to-q target of 200 ps at the slow corner with a
10 mV input (the schematic gives 263 ps at tt, 369 ps at slow and 196 ps at
fast). Two causes were found in the waveforms.

After the input pair has pulled its drains to vss, the two StrongARM outputs
fall together to about 0.6 V and stall there. At 1.14 V and 125 C both halves
of the cross-coupled pair have under 0.15 V of overdrive at that level, and the
regeneration time constant grows from about 35 ps (tt) to about 70 ps (slow).

The NAND SR latch needs two gate delays for a falling q (qb rises first), about
90 ps at slow with the 15 fF load.

Sizing sweeps at slow over the tail (4 to 16 um), the input pair (2 to 8 um),
the cross-coupled devices (1.5 to 9 um) and the latch changed clock-to-q by
less than 20 %, so the limit is the topology and not the sizes. Two changes
are expected to help and were not built: a resistively loaded preamplifier of
gain 3 to 4 ahead of the StrongARM, which raises the differential at the start
of regeneration and also gives a linear place to inject the trim and threshold
currents, and an output stage that reaches q through one gate for both edges.
