==================================
rx_front: interpolator bow
==================================

The tap tree of the first version needed 62 pmos switches and 108 rppd units
for 32 taps, which was too costly in simulation. It was replaced by a short
string and a binary-weighted resistive interpolator between two of its taps.

The interpolator draws from hi and returns to lo a current that depends on the
code (largest near the middle code), and the string's own resistance at the
taps turns it into a bow of the code law. With 100 kohm units and a 140 uA
string the bow was 1.1 mV, half a step.

The units were raised to 200 kohm and the string current to 210 uA, which
brings the bow to 0.4 mV at every corner. Larger units would cut it further at
the cost of area (the 32 units already take about 6000 um2).
