=====================================
dcc  duty loop on transistors
=====================================

1. Testbench
============

The dcc testbench closes the duty loop at one corner and one input duty in
three steps. It sweeps rx_clk's own table of duty against code on
transistors, runs the logic's duty step alone in Icarus on that table with
the detector's trips measured on transistors, and then simulates rx_clk at
the code that the logic found. The duty row is judged on that last run. The
testbench is benches/dcc.py, a command bench of the sign-off configuration
that is run once for each corner and input duty (``signoff sim
signoff/biaxo.toml dcc --corner slow``, five input duties).

Both transistor runs hold the same circuit. rx_clk drives the three slicers
(even and error slicers on cks, odd slicer on cksb, trim code 32, threshold
code 64, inputs held 50 mV apart about the pad's common mode), rx_dutydet at
the slicer pins with its swap input low and its clock from ck250, and 3 fF
on each clock for the deserialiser's clock buffers. The forwarded clock is a
1 GHz source with 50 ps edges centred on its nominal instants, so that its
duty holds at mid-supply, behind 100 ohm. The reset of the dividers is
released at 1.5 ns, so ck250 clocks the detector.

The duty at the slicer pins is the spacing from a rising edge of cks to the
next rising edge of cksb over the spacing to the next rising edge of cks, all
at half the supply. A period is read only when both clocks swing within 15 %
of each rail inside it and each clock rises exactly once.

2. Table
========

The table run holds every fourth code from 0 to 60 and code 63, two periods
each, starting at 3 ns (37.5 ns in all). The code pins change 250 ps before
the rising source edge of the first period, while the set ramp is precharged,
and the first period after each change is read. The second period's cksb
edge can fall after the next change, so it is not read. Between the swept
codes the model fills the table by straight lines. The table is handed to
the model under all three input duties of its parameter set (42, 50 and 58
%), so that the model's interpolation in the input duty gives back this
table at the duty at which it was swept.

The sparse table was checked against a sweep of all 64 codes at slow with 42
% input (today's rx_clk, capacitors in place of the detector). At the swept
codes both agreed within 0.01 %, and at code 47, between the swept codes 44
and 48, the line gave 50.30 % where the code itself gave 50.33 %. The final
run at code 47 read 50.33 %, the same as the full sweep, which shows that the
first period after a code change is settled.

3. Detector trips and duty step
===============================

4. Results
==========

5. Cost
=======

6. Duty fault
=============

7. Delay in the cksb path
=========================
