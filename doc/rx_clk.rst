======================
rx_clk  RX clock path
======================

1. Design
=========

rx_clk turns the forwarded 1 GHz clock into the complementary sampler clocks
cks and cksb and divides it by 2 and 4 for the deserialiser. The clock
arrives in quadrature, its edges half a UI after the data crossings, so the
path from ck_in to the sampling edges is made about one UI long. Four
inverters at the input add about 155 ps at tt to the corrector and its
buffers (note rx_clk-quadrature). Their output ckq drives the corrector,
whose input gate (43 um) the pin no longer carries.

The rising edge of ckq starts the set ramp and the falling edge, through one
inverter, starts the reset ramp. Each ramp is a node precharged to vdd and discharged
through a 1.37 kohm rppd resistor into MOS gate capacitance. A 6 um pmos on
each ramp pulls its trip node high when the ramp has fallen by about one
pmos threshold. The trip node is reset in the other half of the input
period, once its ramp is precharged again, so no nmos fights the pmos at the
trip.

Each trip node drives both clocks. The set node pulls cksb down through a
3 um nmos, and through a nand with ckq and a 16 um pmos it pulls cks up.
The reset node does the same to cks and cksb through a 5 um nmos and a nand
with the inverted ckq into a 10 um pmos. cks therefore rises and cksb
falls when the set ramp trips, and cksb rises and cks falls when the reset
ramp trips, so each sampler clock falls when the other rises and every
slicer has half a period to decide and half to reset at any input duty. The
direct pull-down is one gate earlier than the pull-up, and its width is
chosen so that the two edges of a pair cross mid-supply within about 10 ps
of each other at every corner. The nand releases each pull-up on the next
edge of ckq, before the other ramp can trip, so the two drivers of a clock
never conduct together, and a pair of 1u/2u cross-coupled inverters holds
both clocks between drives. The cksb drivers are 0.6 of the cks drivers, as
its load is. Each micron of gate on a trip node adds about 8 ps of
insertion delay at slow, so the set node's nand takes a 1.5 um pmos on its
set input against 2 um on the reset side, which keeps the set node's gate
load at 8.5 um. The spacing from cks rising to cksb rising, and so the duty at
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

A ramp that has not tripped by the next edge of ckq is precharged and its
clock edge is lost. Code 0 with 58 % input and code 63 with 42 % input,
the range ends against the input, keep both edges at every corner
(Section 4).

The dividers are static flops with reset, clocked from cks through a small
tap. ck500 toggles on each rising edge of cks, and ck250 on each rising edge
of ck500. While rst is high, both are held low.

The cell contains 149 device instances (147 transistors and the two ramp
resistors), of which 56 are in the dividers.

2. Ports
========

The ports are listed in the following table.

===========  =========  ======================================================
Port         Direction  Function
===========  =========  ======================================================
ck_in        in         forwarded 1 GHz CMOS clock in quadrature, duty 42 to 58 %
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
pins, grows with the code. The steps are nearly uniform over the range,
with the mean step at every corner given in Section 4. Each code bit is
driven inside the cell in both polarities by a pair of inverters scaled
with the bit's units (0.3u/0.6u for bits 0 to 2, 0.5u/1u, 1u/2u and 2u/4u
for bits 3, 4 and 5), because every ramp edge kicks the gates of the
transmission gates that switch the units. A pin therefore carries only the
gate of the first inverter.

The testbench drives each code pin as the placed logic does, through the
kit's buf_1 into 10 fF from a supply of its own. It takes the law with
50 % input at code 0, at codes 31 and 32 on either side of the carry into
bit 5, and at code 63. The carry step is the step from code 31 to code 32
in units of the mean step from code 0 to code 63. It must lie within 0.5 to
1.5 mean steps, and the duty must rise over the four codes, at every corner
(rows rx_clk_duty_carry_max, rx_clk_duty_carry_min and rx_clk_duty_rising).
The testbench's post script (tools/code_law.py) computes these figures
from the duty that the testbench prints at each code.

The code that corrects a 50 % input is 28, 27 and 29 at tt, slow and fast,
so code 32 is within about 2 % of neutral, and the duty detector's loop is expected to
find the code at each corner.

4. Performance
==============

The figures below were printed by the testbench benches/rx_clk.sp on the
schematic of the cell with its quadrature delay, run as ``signoff sim
signoff/biaxo.toml rx_clk --corner tt,slow,fast -j 3``, with the final
rx_slicer_data and rx_slicer. The clock enters through 100 ohm with 40 ps
edges. Each code pin is driven by the kit's buf_1 into 10 fF from a supply
of its own. cks clocks the even data slicer (rx_slicer_data) and the error
sampler (rx_slicer), and cksb the odd data slicer (rx_slicer_data), each
with its trim and threshold codes at mid-scale and its inputs 4 mV apart at
the pad's mean level (vdd - 0.15 V) through 25 ohm. Each clock also carries
18 fF: 5 fF for the duty detector, whose cell is built separately, the 3 fF
rx_des clock buffer and 10 fF of wire. The slicers have their own supply,
so the current is that of rx_clk alone.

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
carry step is defined in Section 3.

The figures were taken with the estimated wire loads of the cells. The
following table gives the results against the budgets of the architecture,
Section 3, with the sign-off row that holds each at every corner. With the
clock in quadrature an insertion delay of one UI puts the sampling edges
mid-eye, so the timing budget of 0.15 UI either side is held as a window of
+-75 ps about 500 ps, that is 425 to 575 ps.

=============================  ===========  ===========  ===========  ==============  =====================
Figure                         tt           slow         fast         Budget          Row
=============================  ===========  ===========  ===========  ==============  =====================
Insertion delay, code 32 (ps)  435.8        567.2        341.2        425 to 575      rx_clk_insertion
Insertion delay, 50 % input    442.6        576.3        345.6        425 to 575      rx_clk_insertion50
at its code (ps)
Shortest phase (ps)            493.7        490.8        494.9        >= 480          rx_clk_phase
Edge shift, 42 % input (ps)    -35.0        -38.3        -34.7        -40 to 40       rx_clk_shift42
Edge shift, 58 % input (ps)    32.5         30.5         32.0         -40 to 40       rx_clk_shift58
Duty at code 0 (%)             38.74        38.21        39.64        <= 40           rx_clk_duty_low
Duty at code 63 (%)            63.53        64.40        61.73        >= 60           rx_clk_duty_high
Duty at code 63, 42 % input    55.44        54.22        53.71        >= 52           rx_clk_reach42
(%)
Duty at code 0, 58 % input     46.86        47.21        47.66        <= 48           rx_clk_reach58
(%)
Mean LSB (%)                   0.394        0.416        0.351        <= 0.5          rx_clk_duty_lsb
Carry step, 31 to 32 (mean     0.983        0.990        0.994        0.5 to 1.5      rx_clk_duty_carry_max,
steps)                                                                                rx_clk_duty_carry_min
Duty rises over codes 0, 31,   1            1            1            1               rx_clk_duty_rising
32 and 63
Duty after correction, 42 to   49.92 to     49.84 to     50.08 to     48 to 52
58 % input (%)                 50.09        49.88        50.14
Code for 42 % input            48           50           52
Code for 50 % input            28           27           29
Code for 58 % input            8            7            7
Step from code 31 to 32 (%)    0.387        0.411        0.348
cks rise, 20-80 % (ps)         62.0         85.7         45.6
cks fall, 80-20 % (ps)         72.6         101.9        57.1
cksb rise, 20-80 % (ps)        56.7         78.6         41.2
cksb fall, 80-20 % (ps)        78.8         110.8        61.6
cks low phase (ps)             497.9        496.7        495.6
cksb low phase (ps)            502.8        501.5        502.9
Supply current (uA)            1226.8       1130.6       1334.4
=============================  ===========  ===========  ===========  ==============  =====================

The insertion delay misses its window at fast, at 341.2 ps at code 32, and
at the corrected code for 50 % input also at slow by 1.3 ps, because the
four input inverters spread with the corners as gates do (note
rx_clk-quadrature). At the corrected code for 50 % input the delay spreads
230.7 ps from slow to fast, against the 120 ps of the clock path budget.
Three delay locks that would hold the sampling edges half a period after
ck_in were tried and failed with 42 % input or while acquiring (note
rx_clk-delay-lock), so the cell keeps the inverters.
Every other budget is met at every corner. Each slicer clock pin takes
61.8 fF (rx_slicer_data) or 61.3 fF (rx_slicer) of charge on an edge at tt,
so the edges at the pins are slow at slow. The least room elsewhere is in
the edge shift for 42 % input at slow (1.7 ps) and the duty at code 0 with
58 % input at fast (0.34 %). cksb falls more slowly than it rises, by 32 ps
at slow, because its pull-down is driven by the set node itself (note
rx_clk-cksb-fall). The four input inverters add about 235 uA at tt.

The fast corner also runs the row at 1.14 V and 125 C (rx_clk_duty_low_hot).
At ff, 1.14 V, 125 C the duty at code 0 is 41.05 % against 40 %, where the
cell before the quadrature delay gave 40.62 %.
