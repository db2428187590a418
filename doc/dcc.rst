=====================================
dcc  duty loop on transistors
=====================================

1. Testbench
============

The dcc testbench closes the duty loop at one corner and one input duty in
four steps. It sweeps rx_clk's own table of duty against code on
transistors, measures the duty detector's trips on transistors, runs the
logic's chopped duty step alone in Icarus on that table with those trips,
and then simulates rx_clk at the code that the logic found. The duty rows
are judged on that last run. The testbench is benches/dcc.py, a command
bench of the sign-off configuration that runs once for each corner and
input duty (``signoff sim signoff/biaxo.toml dcc --corner slow`` runs the
five input duties of the row duty_cycle). Any step that fails, a missing
rx_dutydet included, makes the run exit with an error, so the rows are then
not met.

Both transistor runs hold the same circuit. rx_clk drives three rx_slicer
instances (even and error slicers on cks, odd slicer on cksb, trim code 32,
threshold code 64, inputs held 50 mV apart about the pad's common mode) and
rx_dutydet, whose inputs are the slicer pins, whose swap input is low and
whose clock is ck250. Each clock also carries 3 fF for the deserialiser's
clock buffer and 10 fF of wire to the detector, as in the rx_clk testbench.
The forwarded clock is a 1 GHz source with 50 ps edges centred on their
nominal instants, so that its duty holds at mid-supply, behind 100 ohm. The
dividers leave reset at 1.5 ns and the clock starts at 2 ns.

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
code reads 50.18 %. The full sweep of 64 codes cost 169 CPU seconds at slow,
which is why the table is sparse (doc/notes/dcc-table-cost.rst).

3. Detector trips and duty step
===============================

The trips are measured on the detector's own trip deck
(``biaxo.dutydet.measure``, doc/rx_dutydet.rst, Section 4.2) with the
corner's header and netlist. It ramps the spacing at the pins through 50 %
in both directions and both swap states, and finds trips within 1 % of duty
of 50 %. A detector that trips further out, or whose q does not toggle,
fails the run.

The duty step runs through ``biaxo.harness.duty_step``: the logic's duty
step alone in Icarus, with the model's detector set to the measured trips
and the model's input duty set to the case's. It searches the code from 32
with swap low and again with swap high and keeps the rounded mean of the
two codes. The testbench prints the kept code, both searches' codes, the
range and time-out status, and the table's duty at the kept code, which
must agree with the model's within 0.01 %.

4. Results
==========

5. Cost
=======

6. Duty fault
=============

7. Delay in the cksb path
=========================
