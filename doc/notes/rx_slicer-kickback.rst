======================================
rx_slicer: kickback of the larger pair
======================================

With the 8u/0.26u input pair the kickback at inp behind 25 ohm is 14 to 22 mV
(slicer testbench, every corner, schematic), against 3 mV. The previous cell
with its 4u/0.13u pair gave 1.1 to 2.2 mV.

The kick is the pair's channel charge. During reset s floats up to about
0.73 V, one threshold below the gates, so the pair is off. At the rising
clock edge the 16 um tail pulls s to ground in about 30 ps and the gate of
each input device takes about 13 fC from its source within that time. The
charge follows the gate area, which the offset budget sets, so only the rate
can be changed. The previous cell had about 250 fF of long unit channels on
s, which slowed s and hid the effect.

The changes in the following table were simulated on the schematic with a
scratch deck of the testbench's timing part (+-10 mV about zero), at tt, slow
and fast. The capacitance on s also adds 100 to 300 uA of supply current.

============================================ ============ ================
Change                                       kick (mV)    slow clk-to-q
============================================ ============ ================
none (16 um tail)                            15 to 23     355 ps
tail 6 um, 4 um or 3 um                      6 to 11      +55 to +200 ps
150 to 600 fF on s                           5 to 14      unchanged
1 pF on s with a 6 to 10 um tail             2 to 5       reset incomplete
tail split, 2 um on ck, 16 um behind buffers 3 to 6       +110 to +200 ps
dummy device on each input, channel on ck    13 to 25     unchanged
============================================ ============ ================

A large capacitance on s holds s near 0.35 V through reset, so the pair
conducts from the reset devices and p does not return to vdd at slow. The
dummy devices release their charge about 20 ps before the pair takes it,
which moves the peak without reducing it. Every change that reaches 3 mV
costs more than the 377 ps clock-to-q limit at slow allows.

The row rx_slicer_kickback stays open. A limited tail current, which keeps s
well above ground while the pair integrates, would reduce the charge and the
pair's overdrive together. It needs a bias or a regeneration path that does
not pass through the tail, and was not built.
