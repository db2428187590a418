=============================
rx_dutydet  duty detector
=============================

1. Design
=========

rx_dutydet tells the duty calibration whether the spacing from cks rising
to cksb rising, taken at the slicer clock pins, is longer than half the
period. Each pin drives one 0.8/1.3 um inverter. A swap stage of four
small transmission gates passes the two clocks straight (a from cks, b from cksb)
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
is the mismatch of the two input inverters ahead of the swap and of the
four swap gates, each of which carries one clock only, the input
inverters' response to the unequal edges of cks and cksb, and the part of
the 1 GHz ripple that the comparator samples, whose phase moves by half a
period with the swap (0.03 % of duty at the bench's phase).

An input inverter's delay from its pin's mid-supply crossing grows with
the pin's edge, and the edge of cks at the pins is slower than that of
cksb (72.5 against 63.5 ps, 10 to 90 %, at tt). The swap gates and the
inverters behind them are therefore kept small, so that the input
inverters drive a light load and switch close to their input's crossing.
The input inverters' threshold barely matters. Swap gates at the pins,
ahead of the input inverters, would chop the inverters' mismatch but not
the edge-rate term, and their junctions and resistance load the pins
(design note, rx_dutydet: input stage and edge rate).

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
cks        in         sampler clock at the slicer pins, 4.2 fF of load
cksb       in         complement of cks at the slicer pins, 4.2 fF of load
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
Input inverters             0.8/1.3 um           4.2 fF a pin, least edge-rate offset
Swap gates                  0.2 um n, 0.4 um p   light load on the input inverters
Inverters behind the swap   0.3/0.6 um           light load on the swap gates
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
sim signoff/biaxo.toml rx_dutydet --corner CORNER`` at commit bf75bdd.
The difference of the averages is taken at the second decision, swap low.
The row rx_dutydet_resolve of the sign-off configuration holds the wrong
decisions at 0 at every corner.

=====================================  ========  ========  ========
Figure                                 tt        slow      fast
=====================================  ========  ========  ========
Wrong decisions of 8                   0         0         0
Pin duty at s = -5 and +5 ps (%)       49.48,    49.49,    49.49,
                                       50.50     50.51     50.49
Difference at 49.5 and 50.5 % (mV)     -13.7,    -2.7,     -15.3,
                                       14.3      24.0      13.9
Difference at 47 and 53 % (mV)         -83.7,    -69.4,    -88.5,
                                       84.3      90.8      87.0
Bench drivers' skew (ps)               -3.6      -5.3      -2.7
Load on cks, cksb (fF)                 4.2, 4.1  3.9, 3.9  4.3, 4.3
CPU time of the run (s)                93.1      93.7      96.0
=====================================  ========  ========  ========

With the former input stage (0.5/1 um input inverters) the loads were
2.9 fF at tt, 2.8 at slow and 3.0 at fast, on the earlier slicers. The
rx_clk testbench carries 5 fF on each pin for the detector.

At slow the start is about 10 mV off the settled difference, which the
decision at 49.5 % still reads on the right side (-2.7 mV). On the former
input stage a run of the same point over 30 ns showed the difference moving on to -13.2 mV with q
unchanged. The CPU times are user and system seconds of ``signoff sim``
under /usr/bin/time, with other simulations sharing the machine.

4.2 Trips
---------

A detector is described by its two trips, the pin duty at which q toggles
with swap low and with swap high. The trip deck benches/dutydet_trips.sp is
written by ``python3 -m biaxo.dutydet --deck benches/dutydet_trips.sp``.
Its clocks and loads are those of the decision testbench, with cksb shaped
by a behavioural source whose shift s ramps at 0.5 ps/ns. The pin duty is
the spacing from a cks rising edge to the next cksb rising edge over the
cks period, both at half the supply, as the dcc testbench measures it. At
each toggle the deck measures it over the period before the toggle and
moves it along the ramp to the toggle. The duty at the sources there
(50 + s/10 %) is printed beside it. The two differ by the skew of the
drivers and loads, 1.4 to 5.8 ps over the seeds of Section 4.3.

Each swap state takes three runs, which the following table lists with
the span of each ramp as the averages read it.

======  ======  ================================================  ======
Run     Ramp    Span                                              Length
======  ======  ================================================  ======
First   up      21 ps below 50 % to 22 ps above it                88 ns
Second  down    9 ps above the first run's trip to 10 ps below    40 ns
Third   up      9 ps below the second run's trip to 10 ps above   40 ns
======  ======  ================================================  ======

The first run starts with the averages on the ramp's lag, preset from the
common mode and gain of Section 1 plus the start ripple, and only locates
the trip. Mismatch moves the settled averages away from those presets, and
the error decays with the 13.5 ns mode, so an early toggle in that run is
pulled towards the presets. The second and third runs start from the end
state of the run before, moved along the ramp at each stage's own lag, and
the trip is the mean of their two toggles, in which the lag (about 9 ps)
cancels. Run lengths are whole periods, so each start keeps the ripple
phase of the end state it was taken from. The comparator decides every
4 ns, so each toggle is read up to 2 ps late, and a trip is resolved to
within 0.1 % of duty. Trips within 20 ps (2 %) of 50 % are found. A run in
which q does not start on the side that its ramp leaves, does not toggle,
toggles twice, or whose pin edges at the toggle are not found fails the
deck. With the calibration run the deck simulates 339 ns.

The deck prints the trips at the pins (trip_straight_pct,
trip_swapped_pct), the chopped offset at the pins (chopped_offset_pct),
the same at the sources (source_straight_pct, source_swapped_pct,
source_offset_pct), the lag and the skew measured at the start. The same
deck is written for a command bench's own header and netlist by
``biaxo.dutydet.write_deck`` and read by ``biaxo.dutydet.read_trips`` and
``read_source_trips``, and ``python3 -m biaxo.dutydet --corner CORNER``
runs it on the kit's corner libraries and ``cells/*.spice``.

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

The following table gives the trips on the schematic without mismatch
from an earlier form of the deck, with capacitors on the pins and one
upward and one downward run a swap state from nominal presets, by
``python3 -m biaxo.dutydet --corner CORNER``. It was not rerun with the
present deck.

=====================================  ========  ========  ========
Figure                                 tt        slow      fast
=====================================  ========  ========  ========
Trip, swap low (%)                     50.102    50.004    50.102
Trip, swap high (%)                    50.098    49.999    50.099
Chopped offset (%)                     0.100     0.001     0.100
CPU time of the run (s)                89.3      84.0      87.4
=====================================  ========  ========  ========

With the sampler instances of Section 4.1 the same form of the deck, in
the dcc testbench's runs (``signoff sim signoff/biaxo.toml dcc --corner
tt,slow -j 2`` at commit b872f03, schematic), gave trips of 50.302 and
50.298 % at tt and 50.198 and 50.194 % at slow, in 270 to 300 CPU seconds
a run. The present deck, in the dcc testbench's run at tt (``signoff sim
signoff/biaxo.toml dcc --corner tt -j 2`` at commit 85bf038, schematic,
the former 0.5/1 um input inverters),
gave trips of 50.382 and 50.371 % at the pins and 50.765 and 50.755 % at
the sources, a chopped offset of 0.377 % at the pins, in 430 to 513 CPU
seconds a run. Without mismatch the two trips agree within 0.015 %,
because both swap states cross on nearly the same grid of decisions.

The following table gives the trips of the present cell from the dcc
testbench's run at every corner (``signoff sim signoff/biaxo.toml dcc
--corner tt,slow,fast -j 4`` at commit bf75bdd, schematic), which gives
the same trips at each input duty.

=====================================  ========  ========  ========
Figure                                 tt        slow      fast
=====================================  ========  ========  ========
Trip, swap low (%)                     50.202    50.086    50.219
Trip, swap high (%)                    50.190    50.071    50.212
Chopped offset at the pins (%)         0.196     0.078     0.215
Chopped offset at the sources (%)      0.589     0.630     0.507
Trip deck's CPU time a run (s)         432-446   397-489   478-506
=====================================  ========  ========  ========

4.3 Offset over mismatch seeds
------------------------------

The row rx_dutydet_offset of the sign-off configuration holds the chopped
offset at the pins, the distance of the mean of the two trips from 50 %,
at 0.5 % or less over three mismatch seeds at tt. The following table
gives the seeds' figures from ``signoff sim signoff/biaxo.toml
dutydet_offset --corner tt -j 3`` at commit bf75bdd (schematic, the kit's
mismatch models with seeds 1, 2 and 3). The three runs took 1367 CPU
seconds together.

======  ===============  ===============  ===============
Seed    Trips at the     Chopped offset   Chopped offset
        pins (%)         at the pins (%)  at the sources
                                          (%)
======  ===============  ===============  ===============
1       49.330, 51.321   0.325            0.901
2       49.456, 49.778   0.383            0.232
3       50.372, 50.219   0.295            0.514
======  ===============  ===============  ===============

The row is met on every seed, with 0.117 % of the limit left on seed 2.
With the former input stage (0.5/1 um input inverters, 0.5/1 um swap
gates and inverters behind them, 2.9 fF on each pin) the same deck gave
0.630, 0.498 and 0.850 % at commit 85bf038. What is left is the input
inverters' mismatch, which seed 2 shows, and their response to the unequal
pin edges, which mismatch in the drivers and samplers also moves and which
seed 1 shows (design note, rx_dutydet: input stage and edge rate).
