======================
rx_clk  RX clock path
======================

1. Design
=========

rx_clk turns the forwarded 1 GHz clock into the complementary sampler clocks
cks and cksb and divides it by 2 and 4 for the deserialiser. The rising edge
of ck_in starts the set ramp and the falling edge, through one inverter,
starts the reset ramp. Each ramp is a node precharged to vdd and discharged
through a 1.37 kohm rppd resistor into MOS gate capacitance. A 6 um pmos on
each ramp pulls its trip node high when the ramp has fallen by about one
pmos threshold. The trip node is reset in the other half of the input
period, once its ramp is precharged again, so no nmos fights the pmos at the
trip.

Each trip node drives both clocks. The set node pulls cksb down through a
2.5 um nmos, and through a nand with ck_in and a 16 um pmos it pulls cks up.
The reset node does the same to cks and cksb through a 5 um nmos and a nand
with the inverted ck_in into a 10 um pmos. cks therefore rises and cksb
falls when the set ramp trips, and cksb rises and cks falls when the reset
ramp trips, so each sampler clock falls when the other rises and every
slicer has half a period to decide and half to reset at any input duty. The
direct pull-down is one gate earlier than the pull-up, and its width is
chosen so that the two edges of a pair cross mid-supply within about 10 ps
of each other at every corner. The nand releases each pull-up on the next
edge of ck_in, before the other ramp can trip, so the two drivers of a clock
never conduct together, and a pair of 1u/2u cross-coupled inverters holds
both clocks between drives. The cksb drivers are 0.6 of the cks drivers, as
its load is. The spacing from cks rising to cksb rising, and so the duty at
the slicer pins, is the input's high time plus the difference of the two
ramp delays.

The duty code moves capacitor units between the ramps. Each ramp has 63
units in binary groups behind transmission gates. The reset ramp takes the
units whose code bit is 1 and the set ramp those whose bit is 0, so a larger
code lengthens the spacing. A set-ramp unit is 0.85 and a reset-ramp unit
1.3 of a 0.4 um gate (about 1.8 and 2.7 fF when on), and each ramp's
precharge and discharge devices are scaled in the same ratio. A code step
therefore moves cksb about 1.5 times as far as cks. When the code corrects
an input duty error, both sampling edges move by about 0.4 of that error
instead of half, which keeps the shift within 40 ps for 42 to 58 % input,
while the split between the ramps keeps the insertion delay near its
minimum. The set ramp carries 16 fixed units, which stand for the input
inverter on the reset side and centre the range at the fast corner. An RC
ramp was chosen over a current-starved stage because its delay moves far
less over the corners than a gate delay.

A ramp that has not tripped by the next edge of ck_in is precharged and its
clock edge is lost. Code 0 with 58 % input and code 63 with 42 % input,
the range ends against the input, keep both edges at every corner
(Section 4).

The dividers are static flops with reset, clocked from cks through a small
tap. ck500 toggles on each rising edge of cks, and ck250 on each rising edge
of ck500. While rst is high, both are held low.

The cell contains 137 device instances (135 transistors and the two ramp
resistors), of which 56 are in the dividers.

2. Ports
========

The ports are listed in the following table.

===========  =========  ======================================================
Port         Direction  Function
===========  =========  ======================================================
ck_in        in         forwarded 1 GHz CMOS clock, duty 42 to 58 %
rst          in         holds ck500 and ck250 low while high
du0 to du5   in         duty code, static CMOS, du0 is the LSB
cks          out        sampler clock, even and error slicers
cksb         out        complement of cks, odd slicer
ck500        out        cks divided by 2
ck250        out        cks divided by 4, deserialiser word clock
vdd, vss     supply     1.2 V and ground
===========  =========  ======================================================

3. Code law
===========

The spacing from cks rising to cksb rising, and so the duty at the slicer
pins, grows with the code. The steps are nearly uniform over the range, with
the mean step at every corner given in Section 4. The step from code 31 to
code 32 is the smallest, about 0.25 % at every corner. The code that
corrects a 50 % input is 27 to 29, so code 32 is within about 2 % of
neutral at every corner, and the duty detector's loop is expected to find
the code at each corner.

4. Performance
==============

The figures below were printed by the testbench benches/rx_clk.sp on the
schematic, run as ``signoff sim signoff/biaxo.toml rx_clk --corner tt,fast
-j 2`` at commit 1b92eb9 and ``--corner slow`` at commit 5cf3f9f, both with
the final rx_slicer_data and rx_slicer. The clock enters through 100 ohm
with 40 ps edges. cks clocks the even data slicer (rx_slicer_data) and the
error sampler (rx_slicer), and cksb the odd data slicer (rx_slicer_data), each
with its trim and threshold codes at mid-scale and its inputs 4 mV apart at
the pad's mean level (vdd - 0.15 V) through 25 ohm. Each clock also carries 18
fF: 5 fF for the duty detector, whose cell is built separately, the 3 fF
rx_des clock buffer and 10 fF of wire. The slicers have their own supply, so
the current is that of rx_clk alone.

Each run measures three settled periods with a 5 ps time step. The
insertion delay (ck_in rising to cks rising, both at mid-supply), the edges
and the current are taken at code 32 with 50 % input, and the edges from 20
to 80 % of the supply. The duty at the slicer pins is the best of three
codes around the one that the measured law predicts for each input duty,
and these are the corrected codes. The phase is the shortest high or low
phase of cks and cksb at mid-supply over the corrected codes for 42, 50 and
58 % input. The shift is the move of the sampling edges, each timed from
ck_in rising, at the corrected code for 42 or 58 % input against the one for
50 %, and of the cks and cksb edges the one with the larger move is given
with its sign. The LSB is the mean step from code 0 to code 63, and the
middle step is the one from code 31 to code 32.

The figures were taken with the estimated wire loads of the cells. The
following table gives the results against the budgets of the architecture,
Section 3, with the sign-off row that holds each at every corner. The
insertion-delay budget of 0.15 UI either side of typical is held as a window
of +-75 ps about 276.4 ps, the typical value of the first cell at code 32,
that is 201.4 to 351.4 ps.

=============================  ======  ======  ======  ==============  ==================
Figure                         tt      slow    fast    Budget          Row
=============================  ======  ======  ======  ==============  ==================
Insertion delay, code 32 (ps)  282.7   352.0   228.4   201.4 to 351.4  rx_clk_insertion
Insertion delay, 50 % input    285.6   356.3   231.6   201.4 to 351.4  rx_clk_insertion50
at its code (ps)
Shortest phase (ps)            492.2   486.7   492.5   >= 480          rx_clk_phase
Edge shift, 42 % input (ps)    -34.2   -34.3   -34.5   -40 to 40       rx_clk_shift42
Edge shift, 58 % input (ps)    32.3    30.4    31.6    -40 to 40       rx_clk_shift58
Duty at code 0 (%)             38.26   37.57   39.36   <= 40           rx_clk_duty_low
Duty at code 63 (%)            63.13   64.06   61.42   >= 60           rx_clk_duty_high
Duty at code 63, 42 % input    55.04   54.49   53.41   >= 52           rx_clk_reach42
(%)
Duty at code 0, 58 % input     46.36   46.30   47.38   <= 48           rx_clk_reach58
(%)
Mean LSB (%)                   0.395   0.421   0.350   <= 0.5          rx_clk_duty_lsb
Duty, 42 % input (%)           49.91   49.91   50.14   48 to 52
Duty, 50 % input (%)           50.19   49.93   49.90   48 to 52
Duty, 58 % input (%)           49.98   49.98   49.92   48 to 52
Code for 42 % input            49      50      53
Code for 50 % input            29      28      29
Code for 58 % input            9       9       7
Step from code 31 to 32 (%)    0.244   0.233   0.253
cks rise, 20-80 % (ps)         63.2    87.4    46.5
cks fall, 80-20 % (ps)         72.5    101.7   57.1
cksb rise, 20-80 % (ps)        56.4    78.1    41.1
cksb fall, 80-20 % (ps)        88.4    124.6   68.8
cks low phase (ps)             498.3   497.4   495.3
cksb low phase (ps)            492.2   486.7   492.5
Supply current (uA)            991.6   916.7   1075.5
=============================  ======  ======  ======  ==============  ==================

On the final slicers the insertion delay at slow misses both window rows,
by 0.6 ps at code 32 and by 4.9 ps at the corrected code for 50 % input
(note rx_clk-insertion-final-slicer). Every other budget is met at every
corner. Each slicer clock pin now takes 61.8 fF (rx_slicer_data) or 61.3 fF
(rx_slicer) of charge on an edge at tt, against 36.4 fF for the earlier
rx_slicer, so the edges at the pins are 15 to 20 ps slower at slow. At the
corrected code for 50 % input the delay spreads 124.8 ps from slow to fast,
against the 120 ps of the clock path budget (121.1 ps on the earlier
slicer). The least room elsewhere is in the phase of cksb at slow (6.7 ps)
and the duty at code 0 with 58 % input at fast (0.62 %).

Each call also runs the row at 1.14 V and 125 C (rx_clk_duty_low_hot) for
the same length. Under /usr/bin/time the tt and fast runs took 1049 CPU
seconds together and the slow run 529 (two runs each), about 260 s a run,
against 235 to 242 s on the earlier slicer, with other simulations loading
the machine beyond its cores.

At ff, 1.14 V, 125 C the duty at code 0 is 40.48 % against 40 % (row
rx_clk_duty_low_hot, printed by the fast run on the final slicers; 40.67 %
on the earlier slicer), where the first cell gave 41.3 %. At that crossing code 0 with 58 % input gives 48.74 %, above the 48 %
that the reach row holds at the three corners.
