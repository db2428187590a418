=====================================
dcc  duty loop on transistors
=====================================

1. Testbench
============

The dcc testbench closes the duty loop at one corner and one input duty in
four steps. It sweeps rx_clk's own table of duty against code on
transistors, measures the duty detector's polarity and trips on
transistors, runs the logic's chopped duty step alone in Icarus on that
table with that detector, and then simulates rx_clk at the code that the
logic found. The duty rows are judged on that last run. The testbench is
benches/dcc.py, a command bench of the sign-off configuration that runs
once for each corner and input duty (``signoff sim signoff/biaxo.toml dcc
--corner slow`` runs the five input duties of the row duty_cycle). Any step
that fails, a missing rx_dutydet included, makes the run exit with an
error, so the rows are then not met.

Both transistor runs hold the same circuit. rx_clk drives the three samplers
(the even data slicer rx_slicer_data and the error sampler rx_slicer on cks,
the odd rx_slicer_data on cksb, trim code 32, threshold code 64, inputs held
50 mV apart about the pad's common mode) and rx_dutydet, whose inputs are the
slicer pins, whose swap input is low and whose clock is ck250. Each clock also
carries 3 fF for the deserialiser's clock buffer and 10 fF of wire to the
detector, as in the rx_clk testbench. The forwarded clock is a 1 GHz source
with 50 ps edges centred on their nominal instants, so that its duty holds at
mid-supply, behind 100 ohm. The dividers leave reset at 1.5 ns and the clock
starts at 2 ns.

The duty at the slicer pins is the spacing from a rising edge of cks to the
next rising edge of cksb over the spacing to the next rising edge of cks,
all at half the supply. A period is read only when each clock rises exactly
once in it and swings to within 15 % of each rail, and the final run's duty
is that of its last whole period, which must agree with the one before
within 0.2 %. The measurement is in biaxo/dcc.py and its tests in
tests/test_dcc.py.

2. Table
========

The table run steps the duty code by PWL sources through codes 0, 8, 16,
24, 31, 32, 40, 48, 56 and 63, two periods each (22.5 ns in all), and reads
the first period after each change. The code pins change 250 ps before the
period's rising source edge, while the set ramp is precharged, so both ramps
of that period start with the new units in place. The second period's cksb
edge can come after the next change, so it is not read. The model fills the
codes between by straight lines. The table is handed to the model under all
three input duties of its parameter set (42, 50 and 58 %), so the model's
interpolation in the input duty gives back this table at the duty at which
it was swept. The other blocks of that parameter set are the datasheet's
typical figures, which the duty step does not read.

The reading of the first period after a change was checked on the rx_clk
before its complementary clocks, at slow with 42 % input. A sweep of all 64
codes and one of every fourth code agreed within 0.01 % at the codes that
both held, and a run held at code 47 read 50.333 % where the full sweep had
50.333 %. On the complementary rx_clk at slow with 42 % input, the line
between codes 48 and 56 gives 50.14 % at code 50, and the final run at that
code reads 50.18 %. The full sweep of 64 codes had cost 169 CPU seconds at
slow on the earlier cell, which is why the table is sparse
(doc/notes/dcc-table-cost.rst).

3. Detector and duty step
=========================

The detector is measured by ``biaxo.dutydet.measure`` with the corner's
header and netlist, in two runs (rx_dutydet datasheet, Section 4.2). A short
polarity probe first holds the spacing 30 ps long and 30 ps short with swap
low and gives the sense, +1 when q rises with the spacing and -1 when it
falls. The trip deck, set up for that sense, then locates each swap
state's trip on a wide ramp of the spacing and takes it as the mean of a
downward and an upward toggle about it, within 2 % of duty of 50 %. Each
trip is the pin duty at the toggles, measured at the detector's pins as
Section 1 measures the table's duty, so the model's detector and the
table that the logic searches on share one reference. A detector that
gives the same q at both probe spacings, trips further out or whose q does
not toggle exactly once fails the run. The testbench prints the sense as
detector_sense beside the trips, and the trips at the deck's sources as
source_straight_pct and source_swapped_pct, which the model does not get.

The duty step runs through ``biaxo.harness.duty_step``: the logic's duty
step alone in Icarus, with the model's detector set to the measured trips
and sense (option duty_sense, which inverts every answer for a sense of -1)
and the model's input duty set to the case's. It searches the code from 32
with swap low and again with swap high and keeps the rounded mean of the
two codes. The testbench prints the kept code, both searches' codes, the
range and time-out status, and the table's duty at the kept code, which
must agree with the model's within 0.01 %. Each search's own range status
is printed as range_straight and range_swapped.

4. Results
==========

The following table gives the duty at the slicer pins from the final run,
with the code that the logic kept in brackets, at every corner and input
duty. It is from ``signoff sim signoff/biaxo.toml dcc --corner
tt,slow,fast -j 3`` on the schematic with rx_clk and its quadrature delay,
rx_slicer_data, rx_slicer and rx_dutydet (0.8/1.3 um input inverters), the
detector's trips taken at its pins. The rows duty_cycle and duty_cycle_42
were met at every point.

==============  ==============  ==============  ==============
Input duty (%)  tt              slow            fast
==============  ==============  ==============  ==============
42              50.41 (49)      50.18 (51)      50.46 (53)
46              50.50 (39)      50.17 (38)      50.34 (41)
50              50.09 (28)      49.81 (27)      50.10 (29)
54              50.02 (18)      50.05 (18)      50.19 (18)
58              49.91 (8)       49.85 (7)       50.19 (7)
==============  ==============  ==============  ==============

The following table gives the detector's trips that the same run
measured, at the pins and at the deck's sources. They do not depend on the
input duty.

====================================  ========  ========  ========
Figure                                tt        slow      fast
====================================  ========  ========  ========
Trip, swap low (%)                    50.202    50.086    50.250
Trip, swap high (%)                   50.190    50.071    50.243
Chopped offset at the pins (%)        0.196     0.078     0.246
Trip at the sources, swap low (%)     50.594    50.637    50.542
Trip at the sources, swap high (%)    50.584    50.623    50.535
====================================  ========  ========  ========

Both searches ended on the same code at every point, and no range or
time-out status was set. The trips lie 0.07 to 0.25 % above 50 %, where the
former input stage (0.5/1 um input inverters) gave 50.382 and 50.371 % at
tt (commit 85bf038), because the larger input inverters, lightly loaded,
respond less to the slower edge of cks. The kept code follows the trips, so
every duty run lies within 0.5 % of 50 %. The largest distance from 50 %,
50.50 % at tt with 46 % input, leaves 1.50 % of the row's 2 %.

5. Cost
=======

The trip deck does not read the input duty, so the five points of a corner
now share one trip run (commit 2bebab4): the first point to reach it
simulates the polarity probe and the trip deck, keeps them in
build/shared_runs under the hash of what ngspice reads, with the header's
duty_in parameter left out of that hash (a deck that names duty_in is
refused), and the others wait for it and copy them. Each point prints
trips_reused and its own cpu_s, its process and children only. In
``signoff sim signoff/biaxo.toml dcc --corner tt -j 5`` on the working tree
of that commit, with two other simulations on the machine, the first point
took 828.7 CPU s (table 64.7, probe 71.2, trip deck 660.5, final run 18.4)
and the other four 96.5 to 102.1, 1,225 CPU s for the corner against about
3,750 in the CI run of commit 6ea6d35; the duty after correction was
49.89 to 50.45 %, and the trips 50.202 and 50.190 % at every point. The
bench's time-out went from 15 to 25 minutes for the first point, whose
CPU time alone is 14 minutes at tt; in the CI run of 6ea6d35 the five tt
points, each then simulating its own trips, were ended by the 15-minute
time-out on a full machine (design note ci-shared-block-runs).

The trip deck then became two decks, one a swap state, which the first point
runs at once (biaxo.dutydet.deck_text with swap 0 or 1). Each holds its swap
state's three runs as they stand in the whole deck, after the same skew
calibration, and the whole deck stays the one that the rx_dutydet offset
bench runs. biaxo.dutydet.measure with the two decks, called on the header
and cells of the tt point at 42 % input of the run above, gave trips of
50.20213 and 50.19027 % and
source trips of 50.59421 and 50.58378 %, the whole deck's figures to every
printed digit, in 354 and 369 CPU s, and the probe and both decks took 7.6
minutes of wall time on a machine shared with a CI run, against 660 CPU s
for the whole deck alone.

The rest of this section is from earlier runs, before the trips were
shared. In the run of Section 4 one point took 44 to 65 CPU seconds of table, 32
to 54 of polarity probe, 397 to 506 of trip deck and 12 to 20 of final
run, 491 to 629 in all, four points at a time. The four parts of the 15
points took 8478 CPU seconds, and the whole command 8684 CPU seconds
(about 145 CPU minutes, user and system time under /usr/bin/time) in 39
minutes of wall time. The figures below are from earlier runs.

With the trips taken at the pins the trip deck simulates 339 ns (a
locating run and two narrow runs a swap state), where it simulated 195.
One point at tt then took 47 to 72 CPU seconds of table, 38 to 60 of
polarity probe, 430 to 513 of trip deck and 12 to 24 of final run, and the
five points took 3142 CPU seconds together, about 10.5 CPU minutes a point
with the logic (the tt run of Section 4, two runs at a time). At that rate
the 15 points of the row take about 157 CPU minutes.

With the earlier trip deck and the same slicers, one point at tt took 53 to
59 CPU seconds of table, 39 to 51 of polarity probe, 279 to 299 of trip
deck and 15 to 18 of final run, about 7 CPU minutes with the logic (the
run at commit b872f03, on a machine loaded beyond its cores). At slow with
42 % input the same parts took 54, 49, 270 and 13 CPU seconds. That trip
deck cost about three times what it did with capacitors on the pins, and
the 15 points of the row took about 105 CPU minutes against the 30 of the
CPU table in doc/lane.rst. The rest of this section gives the cost on the
earlier slicer.

One point at slow simulates 249 ns on transistors: 22.5 ns of table,
28 ns of the detector's polarity probe, 192 ns of its trip deck and 6.5 ns
of final run. The following table gives the CPU seconds of the three
ngspice runs of each point at slow, from the run of Section 4, before the
probe was added, with other simulations sharing the machine.

==============  ========  ========  ========  ========
Input duty (%)  Table     Trips     Final     Sum
==============  ========  ========  ========  ========
42              45.5      77.8      15.7      139.0
46              44.6      75.1      13.2      132.9
50              36.2      66.3      15.7      118.1
54              55.3      67.5      9.8       132.6
58              33.5      58.3      10.6      102.4
==============  ========  ========  ========  ========

The five slow points took 11.4 CPU minutes in all (2.3 a point, the
logic's Icarus run and the scripts included), against the aim of 2. The
trip deck is more than half of it. The ten points at tt and fast took 26.7
CPU minutes, so the whole row costs about 38 CPU minutes against the 30
that the CPU table of doc/lane.rst gives the dcc bench. In ``signoff sim``
the row duty_cycle_42 shares the run of duty_cycle at 42 % input (five
run folders for the six points of the two rows).

The probe costs 14.0 CPU seconds at slow with 42 % input, where the table
took 45.6, the trip deck 81.1 and the final run 11.8, and the whole point
2.8 CPU minutes (``signoff sim signoff/biaxo.toml dcc --corner slow --at
duty_in=42`` under /usr/bin/time, with another simulation sharing the
machine). Over the 15 points of the row the probe adds about 3.5 CPU
minutes.

6. Duty fault
=============

The circuit fault of the duty loop is tests/faults/rx_dutydet_pulse_swap.patch,
a [[fault]] of the sign-off configuration that must fail the row
duty_cycle_42 (42 % input; every corner until commit 2bebab4, tt alone
since, as the locked duty_cycle row judges 42 % input at every corner, and
in the CI run of that commit the fault moved the duty to 30.13, 28.66 and
31.49 % at tt, slow and fast, so one point at tt catches it). It exchanges
the set and reset
pulses at the inputs of rx_dutydet's SR latch, so the latch is set by cksb
and reset by cks, and q reads one period less the true spacing. With swap
low q is then 1 below half the period, and with swap high above it, so q
falls as the spacing grows and the logic's two searches each step away from
the crossing to a range end.

The following table gives the result on a patched copy of the project,
from ``signoff sim signoff/biaxo.toml dcc --corner slow --at duty_in=42``
and ``--corner tt,fast --at duty_in=42 -j 2``, on the schematic.

===============================  ==========  ==========  ==========
Figure                           tt          slow        fast
===============================  ==========  ==========  ==========
Detector sense                   -1          -1          -1
Trip, swap low (%)               50.098      49.999      50.099
Trip, swap high (%)              50.102      50.004      50.102
Code kept (straight, swapped)    0 (0, 0)    0 (0, 0)    0 (0, 0)
Range status of both searches    1, 1        1, 1        1, 1
Duty at the slicer pins (%)      30.46       29.27       31.61
===============================  ==========  ==========  ==========

At every corner the probe found q falling as the spacing grows, and the
trip deck set up for that sense gave the unpatched trips of Section 4 with
the swap states exchanged. On a detector of that sense both searches of the
logic stepped away from the crossing to code 0 and set their range status,
so the final run at code 0 left the duty far below 48 % and duty_cycle_42
failed on its figure at every corner. The same command at slow on the
unpatched project met the row with 50.18 % and a sense of +1 (design note,
dcc: polarity of the duty detector). The three patched points took 2.9
CPU minutes at slow and 5.8 at tt and fast together.

With the trips taken at the pins, the patched copy at tt (``signoff sim
signoff/biaxo.toml dcc --corner tt --at duty_in=42`` on commit 1698a01
with the patch applied, schematic, final slicers) gave a sense of -1,
trips of 50.372 and 50.382 % (those of Section 4 with the swap states
exchanged), code 0 (0, 0) with both range statuses set and 30.23 % at the
slicer pins, so duty_cycle_42 failed on its figure. The point took 576 CPU
seconds, 452 of them in the trip deck. Slow and fast were not rerun.

On the present input stage the patch applies unchanged but for its hunk's
line number. The patched copy at tt (the same command on commit bf75bdd
with the patch applied, schematic) gave a sense of -1, trips of 50.190 and
50.201 % (those of Section 4 with the swap states exchanged), code 0
(0, 0) with both range statuses set and 30.24 % at the slicer pins, so
duty_cycle_42 (and duty_cycle) failed on the figure. The point took 633
CPU seconds, 482 of them in the trip deck. Slow and fast were not rerun.

7. Delay in the cksb path
=========================

The delay case tests/cases/rx_clk_cksb_delay.patch adds two inverters in
rx_clk ahead of the gate of cksb's pull-up, so the rising edge of cksb at
the slicer pins comes later and its falling edge does not. At code 32 with
50 % input the two inverters add 51 ps at tt and 72 ps at slow, where the
plan had estimated about 25 ps. ``make dcc-delay`` applies the patch to a
copy of the project under build/dcc-delay and runs the dcc testbench there
at slow with 42 and 58 % input. The following table gives its result at
commit ec608d6, on the schematic.

===============================  ==============  ==============
Figure                           42 % input      58 % input
===============================  ==============  ==============
Duty at the slicer pins (%)      49.63           53.38
Code kept (straight, swapped)    30 (30, 30)     0 (0, 0)
Range status                     0               1
Table's duty at code 0 (%)       36.17           53.11
===============================  ==============  ==============

With 42 % input the loop corrected the delay. With 58 % input it is a miss
of the duty row (53.38 % against 52 %): the delay moves the table by about
6.7 %, and at code 0 the duty is still above 50 %, so both searches end at
code 0 with their range status. The unpatched cell gives 46.40 % at code 0
at slow with 58 % input, so a delay of up to about 36 ps on the rising edge
of cksb would still be found, and the plan's 25 ps would be
(doc/notes/dcc-delay-range.rst). The case stays in as a listed miss.
