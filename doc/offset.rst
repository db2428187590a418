==================
Offset calibration
==================

1. Testbench
============

The offset testbench runs the receiver's sampler calibration on transistors
with mismatch, one seed of the kit's statistical models a run. rx_front with
its calibration switch feeds the three samplers as in the lane (inp on the
pad, inn on vref). The even and odd samplers are rx_slicer_data and the error
sampler is rx_slicer with its threshold at code 64. rx_clk makes cks and cksb
at duty code 32 from a forwarded clock of 50 ps edges through 100 ohm, and
the samplers and clocks drive the input stage of rx_des (Section 1.1). The
line is the channel model, quiet, with the driver's 50 ohm termination and a
static pad current at the TX end. That current is 6.06 mA, the main tail 28 trim steps below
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

1.1 Deserialiser load
---------------------

The samplers' outputs and clocks drive every device of rx_des that they
reach, and the flops behind those are replaced by kit capacitors
(benches/rx_des_input.inc). The first flop of each chain, the two inverters
that keep the even and error chains' polarity, and the first two buffers of
cks, cksb and ck250 are kept as in rx_des. The eleven other flops on the bit
clock, the twelve on the word clock and the data pins of the second chain
stage are MIM capacitors of the charge that those pins draw at tt, and the
clock wires keep rx_des's own 15 fF estimates. The whole rx_des was half of
the bench's devices, and the model costs about 30 % less CPU time a Newton
iteration (Section 4).

The rx_des_input testbench drives the whole rx_des and the model from the
same ideal clocks and slicer outputs and compares them. The following table
gives its figures (``signoff sim signoff/biaxo.toml rx_des_input --corner
CORNER`` with the corners' ``--at`` options of Section 4, commit 0dfde6a,
schematic cells).

=================================================  ===============  ===============  ===============
Figure                                             tt               slow             fast
=================================================  ===============  ===============  ===============
flop clock pin, flop at 0 / at 1 (fF)              4.23 / 3.46      4.02 / 3.31      4.46 / 3.65
flop data pin (fF)                                 2.23             2.13             2.34
charge of cks, whole rx_des / model (fF)           4.183 / 4.183    3.990 / 3.990    4.395 / 4.394
charge of a slicer output, largest difference      0.001 %          0.05 %           0.07 %
bit clock of the first flops, model later by (ps)  1.3              6.7              -1.6
=================================================  ===============  ===============  ===============

The MIM capacitors follow the cap corner, which moves against the gates'
charge, so the bit clock inside the model is 6.7 ps late at slow. That clock
only times the odd chain's first flop, whose input stage is open while the
odd sampler resolves.

A seed's mismatch follows the order in which the netlist is expanded (design
note on the seed and the netlist). The deserialiser therefore comes after the
samplers in the deck, and ``--at whole_des=1`` puts the whole rx_des back in
its place with the samplers' draws unchanged. The following table compares
the two loads on seeds 1 to 6 at tt (``signoff sim signoff/biaxo.toml offset
--corner tt --at vdd=1.2 --at temp=25 --at whole_des=1 --samples 6 -j 3``
against the 20-seed run of Section 4, commit 0dfde6a).

=====  ======================  ======================  ==============================  ==============================
Seed   Codes, whole rx_des     Codes, model            Residuals, whole rx_des (mV)    Residuals, model (mV)
=====  ======================  ======================  ==============================  ==============================
1      18, 39, 30              18, 37, 29              3.02, 1.81, 0.59                1.80, -0.16, 0.58
2      20, 30, 34              20, 30, 34              0.60, -3.02, 2.97               0.60, -3.02, 2.97
3      24, 28, 23              24, 28, 23              0.62, -0.87, 0.62               0.62, -0.87, -0.87
4      35, 41, 33              35, 41, 33              0.56, 0.56, 0.56                -0.19, 0.54, 0.54
5      17, 30, 19              17, 30, 19              0.63, -1.92, 0.63               0.63, -1.92, 0.63
6      28, 34, 29              28, 34, 29              0.65, 3.02, 0.65                0.65, 0.65, 0.65
=====  ======================  ======================  ==============================  ==============================

Sixteen of the 18 codes agree, and seed 1's odd and error searches end two
and one codes lower with the model. Thirteen of the 18 residuals agree
within 0.02 mV, and the other five move by 0.75 to 2.4 mV, less than the
widest bracket of the runs (3.35 mV). A sampler whose threshold lies close
to a probe level decides either way on changes this small, and the design
note on the seed and the netlist found residuals that moved by up to 0.9 mV
when only the order of the probes changed. The worst residual of the six
seeds is 3.02 mV with either load.

2. Trim search
==============

With cal high, the three trims are searched together, as the logic's
sampler step runs its three engines at once (logic datasheet, Section 5).
Each code starts at 32, its first vote sets its direction, it moves one step
a vote until a vote differs from its first, and an end code reached without
a toggle is kept. The transient has no noise, so a vote is one decision,
made on the first edge of the sampler's clock at least 300 ps after the
codes changed and read 480 ps after that edge, where the deserialiser takes
it. The codes change together once the last sampler still searching has
been read, so a round takes 1 ns and the search lasts as long as the
longest of the three. The search's last two codes then straddle the
sampler's threshold with the switch closed, one trim step apart. Where a
sampler alternates its decisions over a band of inputs (Section 3), a
single decision stops the search where the band's near end crosses zero.

3. Residual offset
==================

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
number of time points. The three searches run together and the deserialiser
is its input stage (Section 1.1), which together took the bench from 13,941
Newton iterations a seed at tt on average (20 seeds, deck of commit d3e4e46)
to 8,684 (Section 4). The post
script tools/spice_cost.py prints the analysis's CPU seconds (ngspice's
rusage) and Newton iterations of each run.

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
search_votes, search_rounds                    votes of the three searches, rounds of votes
search_ns, residual_probes, sim_ns             end of the search, probes, end of the transient (ns)
cpu_s, newton_iterations, time_points          cost of the run (post script)
=============================================  ===============================================

4. Results
==========

The following table gives the figures of the four runs, on the schematic
cells and the deck of commit 0dfde6a.

===============================  =======================  =======================  =======================  =======================
Figure                           tt, 20 seeds             slow, 5 seeds            fast, 5 seeds            hot, 5 seeds
===============================  =======================  =======================  =======================  =======================
offset.residual_mv, worst seed   3.06 mV (seed 7, even)   3.63 mV (seed 5, error)  3.68 mV (seed 2, error)  3.30 mV (seed 4, even)
largest even / odd / error (mV)  3.06 / 3.03 / 3.06       2.70 / 3.58 / 3.63       2.63 / 2.05 / 3.68       3.30 / 0.94 / 3.30
seeds above 8 mV                 0 of 20                  0 of 5                   0 of 5                   0 of 5
residuals, mean and sigma (mV)   0.56, 1.35               -0.88, 1.89              0.78, 1.62               0.53, 1.29
codes found, even                17 to 40                 16 to 37                 17 to 34                 18 to 39
codes found, odd                 25 to 53                 24 to 42                 30 to 40                 27 to 37
codes found, error               18 to 36                 17 to 36                 18 to 33                 20 to 35
votes a seed (mean)              11 to 45 (20.9)          22 to 36 (27.4)          16 to 33 (23.4)          17 to 29 (22.4)
rounds a seed (mean)             5 to 22 (10.8)           10 to 17 (13.8)          9 to 16 (13.0)           8 to 15 (11.8)
probes a seed (mean)             3 to 5 (3.7)             3 to 4 (3.8)             3 to 5 (4.2)             3 to 4 (3.2)
open brackets                    0                        0                        0                        0
bracket widths (mV)              1.23 to 3.35             0.59 to 3.01             0.78 to 3.45             1.13 to 3.26
transient, search (mean, ns)     30.2, 15.5               34.3, 19.2               34.2, 17.4               29.5, 16.8
CPU s a seed (mean)              25.3 to 63.1 (42.8)      42.7 to 56.0 (49.7)      56.2 to 73.7 (65.4)      37.2 to 53.2 (45.4)
Newton iterations a seed (mean)  5772 to 13244 (8684)     7546 to 9063 (8390)      10064 to 13522 (11655)   7423 to 8679 (8038)
===============================  =======================  =======================  =======================  =======================

The columns come from these commands, run one after another with three
seeds in parallel (``-j 3``) beside other simulations on the machine (load
average 3.5 to 5.3 on eight cores):

- tt: ``signoff sim signoff/biaxo.toml offset --corner tt --at vdd=1.2 --at temp=25 --samples 20 -j 3``
- slow: ``signoff sim signoff/biaxo.toml offset --corner slow --at vdd=1.14 --at temp=125 --samples 5 -j 3``
- fast: ``signoff sim signoff/biaxo.toml offset --corner fast --at vdd=1.26 --at temp=-40 --samples 5 -j 3``
- hot: ``signoff sim signoff/biaxo.toml offset --corner fast --at vdd=1.14 --at temp=125 --samples 5 -j 3``

The ``--at`` options hold every row of the bench at the corner's own supply
and temperature. Without them the row offset_hot, whose ``at`` holds with
any corner, adds a second set of seeds at 1.14 V and 125 C to each run.

The rows slicer_offset, offset_slow, offset_fast and offset_hot are met, and
so is the budget of 1.5 CPU minutes a seed at every corner, with 73.7 s for
the most expensive seed (fast). CPU time moves with the machine's load, from about
4.6 ms a Newton iteration in the tt run to 6 ms in the slow run, so the
iteration counts are the figure to compare.

The cost of each step was measured on seeds 1 to 3 at tt (``--samples 3
-j 3``), as the following table gives. The parallel search changed only the
control section, so its seeds keep the samplers' mismatch of the serial
search. Moving the deserialiser behind the samplers gave them other draws,
so the last two rows are another sample of the same seed numbers.

=============================================  =======================  =========================  =========  =============
Deck                                           Newton iterations        CPU s                      Transient  Iterations
                                                                                                              a ns
=============================================  =======================  =========================  =========  =============
serial search, whole rx_des, commit bf6b6b0    13832 (8193 to 17125)    93.9 (54.8 to 118.7)       45.0 ns    307
parallel search, whole rx_des, commit 46f9ff0  9551 (6771 to 12144)     70.7 (53.0 to 87.3)        31.6 ns    302
whole rx_des behind the samplers, whole_des=1  10261 (8475 to 11310)    72.8 (62.8 to 80.2)        33.7 ns    305
rx_des input stage, commit 0dfde6a             9555 (7831 to 10499)     48.2 (38.2 to 54.7)        33.3 ns    287
=============================================  =======================  =========================  =========  =============

The parallel search cuts the transient by a third, and with it the Newton
iterations. The input stage model leaves the iterations a nanosecond nearly
where they were but costs 29 % less CPU time an iteration (5.05 against
7.10 ms in the two runs made one after the other).

On these cells 15 of the 60 samplers at tt (2 of 15 at slow) had a split
level, so most brackets close with the three inner probes. The widths above
3 mV come from seeds that took a probe at 4.5 mV, apart from one of 3.01 mV
at slow that closed with the three inner probes.

.. figure:: img/offset_histogram.png

   Residual offsets of the three samplers over the 20 seeds at tt, from the
   run of the table (schematic), made by tools/offset_histogram.py.
