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
the unequal loads of q (15 fF) and qb (none). The trim removes it. The
mismatch runs are those of the offset calibration in Section 5.

5. Offset calibration
=====================

The offset testbench runs the receiver's calibration on transistors with
mismatch, one seed of the kit's statistical models a run, at tt. rx_front with
its calibration switch feeds the even, odd and error slicers as in the lane
(inp on the pad, inn on vref, error threshold at code 64), rx_clk makes cks and
cksb at duty code 32 from a forwarded clock of 50 ps edges through 100 ohm,
and the slicers and clocks drive the whole rx_des, as in the lane. The line is
the channel model, quiet, with the driver's 50 ohm termination and its static
pad current at the TX end. During the search that current is 6.06 mA, the
main tail 28 trim steps below its trimmed code with zeros sent and the taps at
code 63, which is what the TX holds while the logic's PATTERN.LEVEL is set
(logic datasheet, Section 5): the pad then sits at the mean of the data's two
levels, where the samplers slice.

With cal high, each trim is searched as the logic does it, in the order even,
odd, error: start at 32, the first vote sets the direction, one code a vote
until a vote differs from the first, and an end code reached without a toggle
is kept. The transient has no noise, so a vote is one decision, made on the
first edge of the sampler's clock at least 300 ps after the code changed and
read 480 ps after that edge, where the deserialiser takes it. With cal low the
residual offset of each slicer at its code is found by bisection of the pad
against vref, moved by the TX end's current. A probe votes at least 1.3 ns
after the current changed and takes pad minus vref as its mean over the clock
period before its vote. The brackets end under 0.3 mV, and the residual is the
middle of a slicer's bracket. The row slicer_offset takes the largest magnitude
of the three as offset.residual_mv and holds it to 8 mV over 20 seeds.

The following table gives the figures of ``signoff sim signoff/biaxo.toml
offset --corner tt --samples 20`` on the deck of this section, schematic with
the cells' estimated wire loads.

===================================== ================================
Figure                                Value
===================================== ================================
offset.residual_mv, worst seed        17.9 mV (seed 8, odd slicer)
seeds above 8 mV                      2 of 20 (2 of 60 slicers)
worst residual, even / odd / error    4.1 / 17.9 / 11.1 mV
residuals, mean and sigma (60)        -0.9 mV, 3.5 mV
codes found, even                     15 to 63, 1 of 20 at 63
codes found, odd                      1 to 63, 4 of 20 at 63
codes found, error                    0 to 63, 4 of 20 at 0 or 63
votes of the search                   6 to 76 a seed
residual probes                       11 to 23 a seed
wall time                             about 165 s a seed, six at once
===================================== ================================

.. figure:: img/offset_histogram.png

   Residual offsets of the three slicers over the 20 seeds, from the run of
   the table (schematic, tt), made by tools/offset_histogram.py.

The offset bench takes its sampler clocks from rx_clk. In the sign-off run
at commit bf3e835 (``bash .ci/run``), after rx_clk's cks and cksb became
complementary and the duty search chopped, the same bench gave 7.34 mV at
worst over the 20 seeds (seed 19), the next worst seeds 6.37 and 6.17 mV, so
the row slicer_offset is met. Which of the two changes moved the residuals
was not separated by a run. The rest of this section describes the run of
the table above.

In that run the row slicer_offset is missed by two slicers whose trim ran to an end code:
seed 8's odd slicer at code 63 with -17.9 mV left and seed 9's error slicer at
code 0 with +11.1 mV. The other 58 end within 7.8 mV. The samplers were first
calibrated with the TX sending all ones, so the pad sat at the '1' level
(about vdd - 39 mV), where the trim spans only about 6 mV; that gave 17.8 mV
with 8 seeds above 8 mV and 49 of 60 trims at an end code. At the data level
the trim spans -18.3 to +14.3 mV, while the offsets that the seeds imply
spread with a sigma of 8 to 13 mV a sampler. A range of about +-30 mV there
would need trim units 1.85 times as strong, whose step at the slicer
testbench's level would exceed the 1.5 mV budget at tt and slow. The design
notes on the trim range at the calibration level, on the calibration switch's
drop, on trim units gated from vref and on the calibration at the data level
give the three attempts and their figures; the row stays open.

6. Resolution at a known offset
===============================

The slicer testbench also times q with the timing slicer's input placed about
the threshold that the middle-code ramp found. Two further runs of 4.1 ns
alternate the input by +-1 mV and by +-10 mV about that threshold, and q is
timed rising at clock edge 2 and falling at edge 3, after two edges that set
the latch's history. The worse edge at each level is reported, and the
regeneration time constant follows from the two, tau = (t1 - t10) / ln 10.
The smallest input that reaches q within the 500 ps of evaluation at half
rate is then 10 mV x exp((t10 - 500 ps) / tau). It is extrapolated below
1 mV, where the ramp gives the threshold to 0.125 mV only. The following table
gives the schematic figures of ``signoff sim signoff/biaxo.toml rx_slicer
--corner X``, with the slow corner also at -40 C, as a crossed-corner row
sets it.

==================== ====== ======== ======== ======== ===============
Figure               Unit   tt       slow     fast     slow at -40 C
==================== ====== ======== ======== ======== ===============
clk_to_q_1mv_ps      ps     342.2    460.5    255.1    588.1
clk_to_q_10mv_ps     ps     283.9    377.0    219.5    397.8
regen_tau_ps         ps     25.3     36.3     15.5     82.6
resolve_min_mv       mV     < 0.01   0.34     < 0.01   2.9
==================== ====== ======== ======== ======== ===============

At the slow corner the slicer resolves 1 mV in 460 ps, inside the 500 ps of
evaluation, and by its time constant about 0.34 mV in time. At ss, 1.14 V and
-40 C the regeneration is more than twice as slow, 1 mV takes 588 ps, and the
smallest input resolved in time is about 2.9 mV. The 10 mV figures are a few
picoseconds below clk_to_q_ps of Section 3, which was taken about zero and so
at 8 to 12 mV from the threshold. The two runs add about a quarter to the
testbench's time points (at most 5 ps a step against 10 ps in the main run),
and one pair of runs at tt on the shared machine took 57 CPU s against 41 s
without them.
