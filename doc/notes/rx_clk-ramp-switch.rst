======================================
rx_clk: ramp switch above the resistor
======================================

The first ramp placed the discharge switch between the ramp node and the
rppd resistor. The switch's source then sat at the resistor's top, about
0.5 V above vss, and the switch ran in saturation as a source-degenerated
current source. The ramp fell linearly at a rate set by the switch's
threshold, not exponentially with the RC, and its time moved with the
transistor corner.

The switch was moved under the resistor, with its source at vss. It now runs
in triode at full gate drive and adds about 70 ohm to the 1.47 kohm of rppd.
