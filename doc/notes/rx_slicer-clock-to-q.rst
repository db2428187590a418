============================
rx_slicer: slow clock-to-q
============================

The slicer misses its clock-to-q target of 200 ps with a 10 mV input (the
schematic gives 282 ps at tt, 374 ps at slow and 219 ps at fast with the
series-switched trim units, against 263, 369 and 196 ps before). Two causes
were found in the waveforms.

After the input pair has pulled its drains to vss, the two StrongARM outputs
fall together to about 0.6 V and stall there. At 1.14 V and 125 C both halves
of the cross-coupled pair have under 0.15 V of overdrive at that level, and the
regeneration time constant grows from about 35 ps (tt) to about 70 ps (slow).

The NAND SR latch needs two gate delays for a falling q (qb rises first), about
90 ps at slow with the 15 fF load.

A tail of 12 um instead of 8 um saves about 10 ps at slow. An output stage that
drives q through one pmos (rising) and one inverter and nmos (falling) was
simulated only while the code-line offset was present, so it has not been
judged and is not in the cell.

Sizing sweeps at slow over the tail (4 to 16 um), the input pair (2 to 8 um),
the cross-coupled devices (1.5 to 9 um) and the latch changed clock-to-q by
less than 20 %, so the limit is the topology and not the sizes. Two changes
are expected to help and were not built: a resistively loaded preamplifier of
gain 3 to 4 ahead of the StrongARM, which raises the differential at the start
of regeneration and also gives a linear place to inject the trim and threshold
currents, and an output stage that reaches q through one gate for both edges.
