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

2. Trim search
==============

With cal high, each trim is searched as the logic does it, in the order
even, odd, error. The code starts at 32, the first vote sets the direction,
the code moves one step a vote until a vote differs from the first, and an
end code reached without a toggle is kept. The transient has no noise, so a
vote is one decision, made on the first edge of the sampler's clock at least
300 ps after the code changed and read 480 ps after that edge, where the
deserialiser takes it. The search's last two codes then straddle the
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

4. Results
==========

The following table gives the figures of the four runs, on the schematic
cells of commit 389aaeb and the deck of commit d3e4e46. The later change of
the regeneration pair (commit f20b906) was not run here.

===============================  =====================  =======================  ======================  ======================
Figure                           tt, 20 seeds           slow, 5 seeds            fast, 5 seeds           hot, 5 seeds
===============================  =====================  =======================  ======================  ======================
offset.residual_mv, worst seed   3.06 mV (seed 5, odd)  2.70 mV (seed 3, error)  2.66 mV (seed 5, odd)   3.36 mV (seed 5, even)
largest even / odd / error (mV)  3.05 / 3.06 / 1.97     1.82 / 1.82 / 2.70       2.09 / 2.66 / 1.47      3.36 / 2.13 / 0.90
seeds above 8 mV                 0 of 20                0 of 5                   0 of 5                  0 of 5
residuals, mean and sigma (mV)   0.31, 1.29             -0.91, 0.94              0.75, 1.40              0.94, 1.00
codes found, even                17 to 41               16 to 36                 15 to 31                19 to 36
codes found, odd                 11 to 48               11 to 38                 16 to 40                15 to 40
codes found, error               15 to 42               13 to 34                 13 to 30                18 to 34
votes a seed (mean)              13 to 45 (26.9)        14 to 47 (32.8)          19 to 44 (34.2)         15 to 35 (28.2)
probes a seed (mean)             3 to 5 (3.9)           3 to 4 (3.2)             3 to 5 (4.0)            3 to 4 (3.4)
open brackets                    0                      0                        0                       0
bracket widths (mV)              0.59 to 3.18           0.35 to 3.00             0.98 to 3.45            1.19 to 3.41
CPU s a seed (mean)              112 to 288 (174)       97 to 192 (148)          198 to 283 (245)        131 to 184 (166)
Newton iterations a seed (mean)  8155 to 20810 (13941)  7671 to 16866 (12851)    13732 to 23477 (18872)  8794 to 14740 (12848)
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
on the machine, and 13,941 Newton iterations a seed (18,872 at fast), which
cost about 7 ms each with two runs on the machine (about 100 s a seed at
tt). A tt run lasts 45.4 ns of transient on average, of which the search
takes 29.8 ns (13 to 45 votes of 1 ns, one code a vote as the logic steps)
and the probes about 4 ns each.

On these cells 23 of the 60 samplers at tt (2 of 15 at slow) still had a
split level, where nearly every sampler split on the first version, so most
brackets close with the three inner probes. The widths above 3 mV belong to
samplers whose band or threshold needed a probe at 4.5 mV.

.. figure:: img/offset_histogram.png

   Residual offsets of the three samplers over the 20 seeds at tt, from the
   run of the table (schematic), made by tools/offset_histogram.py.

