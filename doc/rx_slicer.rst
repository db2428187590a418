==========
rx_slicer
==========

1. Design
=========

The slicer is a StrongARM comparator followed by a NAND SR latch, used three
times in the receiver (even data on cks, odd data on cksb, error on cks). The
input common mode is about vdd - 0.15 V, so the input pair is nmos. At that
level it has ample overdrive even at 1.14 V and 125 C, where a pmos pair would
be nearly off. The comparator resets while ck is low and decides at the rising
edge of ck. The latch holds the decision for the whole period, and q is high
when inp - inn is above the threshold.

The offset trim and the threshold are binary-weighted nmos units in parallel
with the input pair, with their gates at vdd or vss. Units on the inn side
raise the threshold and units on the inp side lower it. Each code is
sign-magnitude inside the cell, so that the middle code turns every unit off and
the data slicers, which tie th to 64, carry no extra current. The units have
l=1u and widths near the minimum, where the current per width depends strongly
on the width.

2. Ports
========

The ports are listed in the following table.

============ ========= ====================================================
Port         Direction Function
============ ========= ====================================================
inp, inn     in        line (pad) and reference (vref), about vdd - 0.15 V
ck           in        CMOS clock, decision at the rising edge
tr0..tr5     in        offset trim, offset binary, LSB first, 32 = zero
th0..th6     in        threshold, offset binary, LSB first, 64 = zero
q, qb        out       decision (q = 1 for inp - inn above the threshold)
vdd, vss     supply    1.2 V and ground
============ ========= ====================================================

The effective threshold is

   inp - inn = offset + (tr - 32) x trim step + (th - 64) x threshold step

so a higher tr or th code raises the threshold. The steps are given in
Section 3 and are not equal above and below the middle code.

3. Performance
==============

The testbench drives each slicer through 25 ohm per input at a common mode of
vdd - 0.15 V, with a 1 GHz clock of 40 ps edges through 100 ohm, and loads q
with 15 fF (a 5 fF deserialiser flop and 10 fF of wire). Clock-to-q is taken
from the clock at mid-supply to q at mid-supply with +-10 mV alternating each
cycle, and the worse edge is reported. The resolution is the smallest of 5, 3,
2, 1.5, 1, 0.7, 0.5, 0.3, 0.2 and 0.1 mV that is decided correctly as +a after
-a and as -a after +a, together with every larger one. Thresholds are found on
five further slicers (trim codes 0, 32 and 63, threshold codes 0 and 127) from
linear input ramps over 64 cycles, read just before each next edge. The trim
and threshold steps are the end-to-end averages. The current is that of the
timing slicer's own supply with the input alternating every cycle. The
kickback is the largest excursion at the inp pin behind its 25 ohm source.

The following table gives the schematic figures of
``signoff sim signoff/biaxo.toml rx_slicer --corner tt`` (and ``slow``,
``fast``).

=================== ====== ======== ======== ========
Figure              Unit   tt       slow     fast
=================== ====== ======== ======== ========
clk_to_q_ps         ps     263.0    368.8    195.7
clk_to_q_rise_ps    ps     246.9    347.2    181.0
clk_to_q_fall_ps    ps     263.0    368.8    195.7
resolution_mv       mV     2        3        2
offset_mid_mv       mV     3.13     2.88     3.38
trim_lsb_mv         mV     0.81     1.80     void
trim_low_mv         mV     -33.9    -67.7    void
trim_high_mv        mV     17.1     45.5     void
trim_range_mv       mV     17.1     45.5     void
thr_step_mv         mV     2.68     3.94     void
thr_low_mv          mV     -177.7   -250.5   void
thr_high_mv         mV     163.0    250.4    void
thr_range_mv        mV     163.0    250.4    void
current_ua          uA     156.5    146.3    168.5
kick_mv             mV     3.85     2.27     4.92    
=================== ====== ======== ======== ========

4. Limits not met
=================

Clock-to-q misses the target of 200 ps at slow with 10 mV (368.8 ps), and is
above the 150 ps at tt and 250 ps at slow that the deserialiser assumes.

The trim step exceeds the budget of 1.5 mV at slow (1.80 mV average), and the
trim law is not symmetric. Code 0 moves the threshold about twice as far as
code 63 at tt (-33.9 against +17.1 mV), so the range above the middle code is
short of the intended +-45 mV at tt. The threshold range of +-160 mV is met at
tt and slow, with a step that grows from 2.7 to 3.9 mV at slow.

The run at fast is void, because the threshold of at least one ramp slicer
lay outside its ramp. The figures marked void are not given, and the others in
that column are read from the same void run's log. Its readings put the trim
step near 0.5 mV and the threshold step near 1.7 mV, so the threshold range at
fast is about -119 to +98 mV, short of +-160 mV. The unit steps vary by more
than three times from fast to slow, because a unit with its gate at vdd does
not track the input pair's gm. Units whose current is a mirrored fraction of
the tail would track it.

The middle codes leave 3 mV of offset without mismatch, which includes the
unequal loads of q (15 fF) and qb (none) and the latch's memory of the last
decision. The trim removes it. No mismatch run was made.
