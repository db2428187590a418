=============================
rx_dutydet  duty detector
=============================

1. Design
=========

rx_dutydet tells the duty calibration whether the spacing from cks rising
to cksb rising, taken at the slicer clock pins, is longer than half the
period. Each pin drives one small inverter. A swap stage of four
transmission gates passes the two clocks straight (a from cks, b from cksb)
or exchanged, as the static swap input says. The rising edge of a and the
rising edge of b each start a pulse of five gate delays, and the pulses set
and reset a nand SR latch. The latch output is therefore high from a rising
to b rising, whatever the overlap of the two clocks, so the detector sees
only the spacing of the rising edges.

Each latch output drives a two-stage RC average (rppd and cap_cmim, 10 kohm
with 0.4 pF, then 20 kohm with 0.4 pF), and the two averages form a
differential signal of about 2.9 mV for each 0.1 % of duty. The first stage
alone leaves about 140 mV peak to peak of 1 GHz ripple on the difference,
and the second takes it to about 3 mV. A StrongARM comparator
clocked by ck (ck250 of rx_clk, 250 MHz) compares the averages on each
rising edge of ck, and a nor SR latch behind two inverters holds the
decision as the static output q. With swap low, q is 1 when the spacing
exceeds half the period, and with swap high when it is below half the
period.

Every offset after the swap stage reads as an offset of opposite sign in
the two swap states, so the chopped duty search (the mean of a search with
swap low and one with swap high) cancels it. What the chopped search keeps
is the mismatch of the two input inverters ahead of the swap, and the part
of the 1 GHz ripple that the comparator samples, whose phase moves by half
a period with the swap (0.03 % of duty at the bench's phase).

The averages lag a change of the spacing by 16 ns (the sum of the stages'
time constants). In an 80 ns run of the decision testbench's circuit at tt
and 48.9 % (a run outside the sign-off, schematic), their slowest mode
settled with about 13.5 ns, and a start 38 mV off the settled difference
came within 1 mV in about 60 ns, so a decision is valid well within 200 ns
of a duty code step. The same run gave the averages' settled common mode
(0.54 of the supply) and gain (1.19 times 2 x vdd x (D - 0.5)).

The cell contains 87 transistors, four rppd resistors and four cap_cmim
capacitors.

2. Ports
========

The ports are listed in the following table.

=========  =========  ======================================================
Port       Direction  Function
=========  =========  ======================================================
cks        in         sampler clock at the slicer pins, 3 fF of load
cksb       in         complement of cks at the slicer pins, 3 fF of load
ck         in         decision clock, ck250 of rx_clk, 250 MHz
swap       in         static CMOS, exchanges cks and cksb ahead of the latch
q          out        static CMOS; with swap low, 1 when the spacing from cks
                      rising to cksb rising exceeds half the period
vdd, vss   supply     1.2 V and ground
=========  =========  ======================================================

3. Sizes
========

The devices are sized from the kit's tables (``make tables``) and short
runs. The following table gives the main sizes and their reasons, which
the netlist also carries beside each device.

==========================  ===================  ==========================================
Part                        Size                 Reason
==========================  ===================  ==========================================
Input inverters             0.5/1 um             3 fF on a slicer clock pin
Swap gates                  0.5 um n, 1 um p     6 ps into 3 fF
Pulse delay chain           five 0.3/0.6 um      pulse outlasts the latch's flip at slow
Pulse nand, latch nands     2 um                 latch flips within the pulse
RC drivers                  1/2 um               2 kohm, small beside 10 kohm
First stage                 10 kohm, 0.4 pF      4 ns
Second stage                20 kohm, 0.4 pF      8 ns, ripple to about 3 mV peak to peak
Comparator input pair       2/0.5 um             5.5 mV offset sigma, cancelled by chopping
Comparator tail, regen.     2 um, 1 um           2 ns to decide at 250 MHz
Comparator reset            0.5 um               reset within 2 ns
==========================  ===================  ==========================================

4. Performance
==============

4.1 Decisions
-------------

The testbench benches/rx_dutydet.sp drives cks and cksb through the final
inverters of rx_clk's buffers (cks through 5/16 um, cksb through 3/9.6 um)
from sources with 60 ps edges, loaded as at the slicer pins. cks carries the
even data slicer (rx_slicer_data) and the error sampler (rx_slicer), cksb the
odd data slicer, with their codes at the middle and their inputs 4 mV apart at
the pad's mean, and cks 13 fF more (rx_des 3 fF and wire) and cksb 10 fF
(wire). ck is a 250 MHz clock through rx_clk's ck250 driver, rising 0.25 ns
after cks. cks is a 50 % clock and cksb the complement of cks moved by s, so
the pin duty is 50 + s/10 ps %. A first run of 3.2 ns at s = 0 measures the
drivers' own skew, which the sources then correct, the detector's load on each
pin and the 1 GHz ripple of each averaging node at the start phase.

Each decision starts the averages near their settled values (.ic), each
side at vdd x (0.54 +- 1.19 x (D - 0.5)) plus its ripple at the start,
with the common mode and gain of Section 1. A decision then costs 5.6 ns of simulated time where
settling from mid-supply costs about 80 ns. q is read after the decisions
at 0.88 and 4.88 ns, and a point is wrong if either reading is wrong or q
lies between 20 and 80 % of the supply. The decisions are taken at
s = -5 and +5 ps (49.5 and 50.5 %) and at -30 and +30 ps (cksb 30 ps early
and late), each with swap low and high, eight a corner.

The following table gives the results on the schematic, from ``signoff
sim signoff/biaxo.toml rx_dutydet --corner CORNER -j 1``. The difference of
the averages is taken at the second decision, swap low. The row
rx_dutydet_resolve of the sign-off configuration holds the wrong decisions
at 0 at every corner.

=====================================  ========  ========  ========
Figure                                 tt        slow      fast
=====================================  ========  ========  ========
Wrong decisions of 8                   0         0         0
Pin duty at s = -5 and +5 ps (%)       49.51,    49.48,    49.52,
                                       50.52     50.51     50.50
Difference at 49.5 and 50.5 % (mV)     -13.8,    -3.2,     -15.5,
                                       14.2      23.5      13.8
Difference at 47 and 53 % (mV)         -83.9,    -70.1,    -88.5,
                                       84.3      90.4      86.7
Bench drivers' skew (ps)               -3.0      -4.1      -2.1
Load on cks, cksb (fF)                 2.9, 2.9  2.8, 2.8  3.0, 3.0
CPU time of the run (s)                30.4      34.7      33.4
=====================================  ========  ========  ========

The table was taken with capacitors of 85 and 46 fF for the earlier
slicers' clock pins. With the sampler instances of the first rx_slicer_data
the testbench at tt (``signoff sim signoff/biaxo.toml rx_dutydet --corner
tt`` at commit c70821e) again made no wrong decision, with a drivers' skew
of -1.9 ps and the differences at 47 and 53 % at -85.7 and 85.5 mV, in 63.6
CPU seconds. It was not rerun on the final cells.

At slow the start is about 10 mV off the settled difference, which the
decision at 49.5 % still reads on the right side (-3.2 mV). A run of the
same point over 30 ns showed the difference moving on to -13.2 mV with q
unchanged. The CPU times are user and system seconds of ``signoff sim``
under /usr/bin/time, with other simulations sharing the machine.

4.2 Trips
---------

A detector is described by its two trips, the pin duty at which q toggles
with swap low and with swap high. The trip deck benches/dutydet_trips.sp is
written by ``python3 -m biaxo.dutydet --deck benches/dutydet_trips.sp``.
Its clocks are those of the decision testbench, with cksb shaped by a
behavioural source whose shift s ramps at 0.5 ps/ns. For each swap state
it ramps s up from 11 ps below 50 % (as the averages read it) and down from
11 ps above, each run starting with the averages on the ramp's lag, and
takes s at the pins where q toggles, so trips within 10 ps (1 %) of 50 %
are found and any other fails the run. The lag (about 10 ps) cancels in the
mean of the upward and the downward toggle. The comparator decides every
4 ns, so each toggle is read up to 2 ps late, and a trip is resolved to
within 0.1 % of duty. The same deck is written for a command bench's own
header and netlist by ``biaxo.dutydet.write_deck`` and read by
``biaxo.dutydet.read_trips``, and ``python3 -m biaxo.dutydet --corner
CORNER`` runs it on the kit's corner libraries and ``cells/*.spice``.

The presets and the starting side of q assume a polarity, so a command
bench (``biaxo.dutydet.measure``) first runs a polarity probe on the same
circuit. With swap low it holds s at +30 and -30 ps (53 and 47 %), starts
the four averaging nodes at 0.54 of the supply with no difference, and
reads q 0.72 ns after the decision at 12.88 ns, by which the difference has
covered about half of its settled value. The sense is +1 when q is 1 at
53 % and 0 at 47 %, and -1 the other way round. The same q at both, or q
between 20 and 80 % of the supply, fails the run. During the operating
point the set pulse of the cks side is held low, so the latch starts in the
state that this pulse gives it whichever way round its inputs are. At slow
the difference at the read decision was 38 and -22 mV, and the probe took
13 to 14 CPU seconds (two runs of 14 ns, schematic). The trip deck is then
written for that sense. With -1 the averages' presets and the side that q
must start on are inverted, and a trip is still the pin duty at which q
toggles. The deck for +1 is the sign-off deck above.

The following table gives the trips on the schematic without mismatch,
from ``python3 -m biaxo.dutydet --corner CORNER``.

=====================================  ========  ========  ========
Figure                                 tt        slow      fast
=====================================  ========  ========  ========
Trip, swap low (%)                     50.102    50.004    50.102
Trip, swap high (%)                    50.098    49.999    50.099
Chopped offset (%)                     0.100     0.001     0.100
CPU time of the run (s)                89.3      84.0      87.4
=====================================  ========  ========  ========

The trip deck now carries the sampler instances of Section 4.1. On the
final cells the dcc testbench's runs of the deck (``signoff sim
signoff/biaxo.toml dcc --corner tt,slow -j 2`` at commit b872f03, schematic)
gave trips of 50.302 and 50.298 % at tt and 50.198 and 50.194 % at slow.
The deck took 270 to 300 CPU seconds a run on a machine loaded beyond its
cores, about three times its cost with the capacitors. The table above and
Section 4.3 were not rerun.

Without mismatch the two trips agree within 0.006 %, because both swap
states cross on the same grid of decisions. Their common distance from
50 % moves within the 0.1 % resolution of the ramp: the same deck with 8 ps
of reach gave 49.906 and 49.900 % at slow, and at tt with the ramp at
0.25 ps/ns (and 8 ps of reach), run once outside the sign-off in 142 CPU
seconds, 50.150 and 50.148 %. At slow the deck takes 84 CPU seconds, where
the aim for the dcc bench's reuse was 60, because its reach was widened
from 8 to 10 ps (59 CPU seconds before).

4.3 Offset over mismatch seeds
------------------------------

The row rx_dutydet_offset of the sign-off configuration holds the chopped
offset, the distance of the mean of the two trips from 50 %, at 0.5 % or
less over three mismatch seeds at tt. The following table gives the seeds'
figures from ``signoff sim signoff/biaxo.toml dutydet_offset --corner tt
--samples 3 -j 2`` on the schematic, which took 263.3 CPU seconds for the
three runs (the kit's mismatch models with seeds 1, 2 and 3).

======  ===================  ===================  ===================
Seed    Trip, swap low (%)   Trip, swap high (%)  Chopped offset (%)
======  ===================  ===================  ===================
1       50.204               50.098               0.151
2       50.004               50.298               0.151
3       50.602               49.698               0.150
======  ===================  ===================  ===================

Each swap state alone is off by up to 0.6 % of duty, most of it from the
comparator and latch, and the chopped search leaves 0.15 %.
