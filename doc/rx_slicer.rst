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

The offset testbench runs the receiver's sampler calibration on transistors
with mismatch, one seed of the kit's statistical models a run. rx_front with
its calibration switch feeds the three samplers as in the lane (inp on the
pad, inn on vref). The even and odd samplers are rx_slicer_data and the error
sampler is rx_slicer with its threshold at code 64. rx_clk makes cks and cksb
at duty code 32 from a forwarded clock of 50 ps edges through 100 ohm, and
the samplers and clocks drive the whole rx_des. The line is the channel
model, quiet, with the driver's 50 ohm termination and a static pad current
at the TX end. That current is 6.06 mA, the main tail 28 trim steps below
its trimmed code with zeros sent and the taps at code 63, which is what the
TX holds while the logic's PATTERN.LEVEL is set (logic datasheet, Section
5). The pad then sits at the mean of the data's two levels. The same current
is used at every corner. The tail's step at slow and fast (tx_bias
datasheet) would give 6.22 and 5.88 mA, which moves the pad by about 3 mV
during the search. The trim's step follows no device current and the
residual probes are placed about vref, so the figure does not follow that
shift. With 6.22 mA during the search at slow, seeds 1 and 2 kept their
codes but one (seed 1's odd sampler, 25 against 24), on the first version
of rx_slicer_data.

5.1 Trim search
---------------

With cal high, each trim is searched as the logic does it, in the order
even, odd, error. The code starts at 32, the first vote sets the direction,
the code moves one step a vote until a vote differs from the first, and an
end code reached without a toggle is kept. The transient has no noise, so a
vote is one decision, made on the first edge of the sampler's clock at least
300 ps after the code changed and read 480 ps after that edge, where the
deserialiser takes it. The search's last two codes then straddle the
sampler's threshold with the switch closed, one trim step apart. Where a
sampler alternates its decisions over a band of inputs (Section 5.2), a
single decision stops the search where the band's near end crosses zero.

5.2 Residual offset
-------------------

The same transient goes on with cal low, and the three samplers are probed
together about zero. The TX end's current moves the pad against vref, and
its map to pad minus vref is corrected after every probe. A probe holds one
level for two decisions of each sampler, on its first two edges at least
1.5 ns after the current changed. Each is read 950 ps after its edge,
because near its threshold a sampler at slow has not resolved at 480 ps.
Pad minus vref is taken as its mean over the clock period before the
earliest of those edges, since the samplers' kickback leaves about 1 mV of
ripple at the clock rate.

Two decisions are needed because a sampler decides opposite to its previous
decision over a band of input levels, from t0 (its threshold after a 0) to
t1 (after a 1), as the design note on samplers that alternate their
decision describes. The following table gives how a probe level counts for
one sampler.

=====================  ====================  ===============================
Decisions at a level   Level lies            Use in the bracket
=====================  ====================  ===============================
0, 0                   below t0              low end (two-zero level)
0, 1 or 1, 0           between t0 and t1     split level
1, 1                   above t1              high end (two-one level)
=====================  ====================  ===============================

The residual is the band's middle, (t0 + t1)/2. Its bracket runs from the
mean of the highest two-zero level and the highest split level to the mean
of the lowest split level and the lowest two-one level. A sampler without a
split level has the plain bracket between its two-zero and two-one levels.
The first three probes sit at 0, -1.5 and +1.5 mV, 1.5 trim steps either
side of zero, zero first because the map is least known there. Further
probes at 4.5 and then 8.5 mV go to the side on which a sampler still has
no two-zero or no two-one level. A sampler still open
after the 8.5 mV probe gets the outermost probe's value, which fails the
8 mV rows, and a width of 99 mV. offset.residual_mv is the largest magnitude
of the three residuals.

The bench costs less than its first form where that does not change what is
measured. One transient carries the search and the probes, where a second
transient and two operating points came before. A probe waits 0.5 ns for
the pad, which settles to 3 % of a step in that time, and lands on the next
clock edges, so a wait of up to 0.5 ns costs nothing. The probes bracket the
band about the search's code in 3 to 7 probes of about 4 ns, where the
first form halved each bracket down to 0.3 mV in 11 to 23 probes of 2.5 ns.
The time step is left to ngspice, since a larger maximum step gave the same
number of time points. The post script tools/spice_cost.py prints the
analysis's CPU seconds (ngspice's rusage) and Newton iterations of each run.

The following table lists the figures that each run prints.

=============================================  ===============================================
Figure                                         Meaning
=============================================  ===============================================
residual_mv                                    largest residual magnitude of the three samplers
residual_even_mv, residual_odd_mv,             each sampler's residual, the middle of its
residual_err_mv                                bracket (mV)
width_even_mv, width_odd_mv, width_err_mv      each bracket's width, 99 for an open one (mV)
open_brackets, split_samplers                  samplers left open, samplers with a split level
code_even, code_odd, code_err                  trim codes kept
votes_even, votes_odd, votes_err, range_hits   votes of each search, searches ending at 0 or 63
search_votes, search_ns, residual_probes,      votes, end of the search, probes and end of the
sim_ns                                         transient (ns)
cpu_s, newton_iterations, time_points          cost of the run (post script)
=============================================  ===============================================

5.3 Results
-----------

The following table gives the figures of the four runs, on the final
schematic cells of commit 389aaeb. The tt, fast and hot runs used the deck
of commit d3e4e46, and the slow run the deck of commit da95caa, which placed
the probes after the first one with the line's nominal slope only.

===============================  =====================  =======================  ======================  ======================
Figure                           tt, 20 seeds           slow, 5 seeds            fast, 5 seeds           hot, 5 seeds
===============================  =====================  =======================  ======================  ======================
offset.residual_mv, worst seed   3.06 mV (seed 5, odd)  2.70 mV (seed 3, error)  2.66 mV (seed 5, odd)   3.36 mV (seed 5, even)
largest even / odd / error (mV)  3.05 / 3.06 / 1.97     1.82 / 1.93 / 2.70       2.09 / 2.66 / 1.47      3.36 / 2.13 / 0.90
seeds above 8 mV                 0 of 20                0 of 5                   0 of 5                  0 of 5
residuals, mean and sigma (mV)   0.31, 1.29             -0.51, 1.60              0.75, 1.40              0.94, 1.00
codes found, even                17 to 41               16 to 36                 15 to 31                19 to 36
codes found, odd                 11 to 48               11 to 38                 16 to 40                15 to 40
codes found, error               15 to 42               13 to 34                 13 to 30                18 to 34
votes a seed (mean)              13 to 45 (26.9)        14 to 47 (32.8)          19 to 44 (34.2)         15 to 35 (28.2)
probes a seed (mean)             3 to 5 (3.9)           3 to 4 (3.8)             3 to 5 (4.0)            3 to 4 (3.4)
open brackets                    0                      0                        0                       0
bracket widths (mV)              0.59 to 3.18           0.35 to 4.69             0.98 to 3.45            1.19 to 3.41
CPU s a seed (mean)              112 to 288 (174)       74 to 143 (112)          198 to 283 (245)        131 to 184 (166)
Newton iterations a seed (mean)  8155 to 20810 (13941)  8625 to 16909 (13412)    13732 to 23477 (18872)  8794 to 14740 (12848)
===============================  =====================  =======================  ======================  ======================

The columns come from these commands, one at a time with five seeds in
parallel (``-j 5``) beside other simulations:

- tt: ``signoff sim signoff/biaxo.toml offset --corner tt --at vdd=1.2 --at temp=25 --samples 20``
- slow: ``signoff sim signoff/biaxo.toml offset --corner slow --at vdd=1.14 --at temp=125 --samples 5``
- fast: ``signoff sim signoff/biaxo.toml offset --corner fast --at vdd=1.26 --at temp=-40 --samples 5``
- hot: ``signoff sim signoff/biaxo.toml offset --corner fast --at vdd=1.14 --at temp=125 --samples 5``

The ``--at`` options hold every row of the bench at the corner's own supply
and temperature. Without them the row offset_hot, whose ``at`` holds with
any corner, adds a second set of seeds at 1.14 V and 125 C to each run.

The rows slicer_offset, offset_slow, offset_fast and offset_hot are met.
The bench misses its budget of 1.5 CPU minutes a seed. The tt run took
174 CPU s a seed on average (112 to 288 s) with more simulations than cores
on the machine, and 13,941 Newton iterations a seed (18,872 at fast),
which cost about 7 ms each with two runs on the machine (about 100 s a seed
at tt). A tt run lasts
45.4 ns of transient on average, of which the search takes 29.8 ns (13 to
45 votes of 1 ns, one code a vote as the logic steps) and the probes about
4 ns each.

On the final cells 23 of the 60 samplers at tt (2 of 15 at slow) still
had a split level, where nearly every sampler split on the first version,
so most brackets close with the three inner probes. The widths above 3 mV belong to
samplers whose band or threshold needed a probe at 4.5 mV.

.. figure:: img/offset_histogram.png

   Residual offsets of the three samplers over the 20 seeds at tt, from the
   run of the table (schematic), made by tools/offset_histogram.py.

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
