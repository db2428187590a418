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

The offset trim and the threshold are binary-weighted current units from the
input pair's drains (p and r) to its common source. A unit is a long nmos with
its gate at vdd, in series with a short code switch. Units on r raise the
threshold and units on p lower it. The low bits of each code switch their units
on r directly from the code pins, and the complement of the MSB, made by one
inverter, switches the MSB's units on p. The middle code therefore turns every
unit off, so the data slicers, which tie th to 64, carry no extra current. A
unit shares the input pair's source and sees the same tail, so its step
follows the pair's gain across the corners.

The cell has 49 transistor instances, against 157 in the previous version.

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
Section 3.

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
linear input ramps over 64 cycles, read just before each next edge. The ramps
span 0 to 80 mV for the trim ends and 40 to 400 mV for the threshold ends. The
trim and threshold steps are the end-to-end averages. The current is that of
the timing slicer's own supply with the input alternating every cycle. The
kickback is the largest excursion at the inp pin behind its 25 ohm source.

The following table gives the schematic figures of
``signoff sim signoff/biaxo.toml rx_slicer --corner tt`` (and ``slow``,
``fast``), with the estimated wire loads of the cells. The rows
rx_slicer_trim_lsb and rx_slicer_threshold_range of the sign-off
configuration hold the trim step and the threshold range at every corner.

=================== ====== ======== ======== ========
Figure              Unit   tt       slow     fast
=================== ====== ======== ======== ========
clk_to_q_ps         ps     289.6    385.3    224.8
clk_to_q_rise_ps    ps     248.4    327.1    190.0
clk_to_q_fall_ps    ps     289.6    385.3    224.8
resolution_mv       mV     1.5      1.5      1.5
offset_mid_mv       mV     -1.88    -1.88    -2.63
trim_lsb_mv         mV     0.87     1.21     0.81
trim_low_mv         mV     -28.8    -40.0    -26.8
trim_high_mv        mV     26.3     36.3     24.5
trim_range_mv       mV     26.3     36.3     24.5
thr_step_mv         mV     3.07     3.42     3.20
thr_low_mv          mV     -187.2   -226.6   -192.1
thr_high_mv         mV     202.2    207.8    214.2
thr_range_mv        mV     187.2    207.8    192.1
current_ua          uA     350.9    291.2    414.3
kick_mv             mV     1.61     1.14     2.19
CPU time of the run s      37.2     45.7     57.0
=================== ====== ======== ======== ========

The trim step meets the budget of 1.5 mV at every corner and varies by 1.5 to 1
from slow to fast. The threshold range meets +-160 mV at every corner. The CPU
times are user and system seconds of ``signoff sim`` under /usr/bin/time, with
other simulations sharing the machine.

4. Limits not met
=================

Clock-to-q misses the target of 200 ps at tt (290 ps) and slow (385 ps), and
is above the 150 ps at tt and 250 ps at slow for which the deserialiser was
first sized. The deserialiser's testbench now runs on three of these slicers
and keeps its capture margins (see its datasheet). The falling edge of q is
the slower by 35 to 58 ps, because it passes through both NAND gates of the
latch.

The current has doubled (351 uA at tt against 157 uA before). The wider tail
(12 um) and the unit nodes, which now swing with the common source every
cycle, are the likely causes and have not been separated.

The middle codes leave about 2 mV of offset without mismatch, which includes
the unequal loads of q (15 fF) and qb (none). The trim removes it. No mismatch
run was made.
