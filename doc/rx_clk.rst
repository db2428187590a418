======================
rx_clk  RX clock path
======================

1. Design
=========

rx_clk turns the forwarded 1 GHz clock into the sampler clocks cks and cksb
and divides it by 2 and 4 for the deserialiser. The rising edge of ck_in
starts the set ramp and the falling edge, through one inverter, starts the
reset ramp. Each ramp is a node precharged to vdd and discharged through a
1.37 kohm rppd resistor into MOS gate capacitance. A 6 um pmos on each ramp
pulls its trip node high when the ramp has fallen by about one pmos
threshold. cks rises when the set ramp trips and cksb rises when the reset
ramp trips, so the spacing from cks rising to cksb rising is the input's
high time plus the difference of the two ramp delays. No nmos fights the
pmos at the trip, because the node's pull-down is enabled only in the other
half of the input period.

The falling edges do not come from the ramps. Each trip node reaches its
output buffer through a nand gate with its half of ck_in (ck_in for cks,
its complement for cksb), so cks falls two gates after ck_in falls and cksb
three gates after ck_in rises. The low phase of each sampler clock therefore
stays between 495 and 580 ps at every corner and every corrected input duty,
long enough for the slicers to reset. The duty at the slicer pins is set by the
rising edges alone. The cksb buffer is scaled to 0.6 of the cks buffer, as
its load is, and the remaining skew is corrected with the duty.

The duty code moves capacitor units between the ramps. Each ramp has 63
units (about 2 fF each behind a transmission gate) in binary groups. The
reset ramp takes the units whose code bit is 1 and the set ramp those whose
bit is 0, so one code step lengthens the spacing by two units. The set ramp
carries 13 fixed units more, which stand for the input inverter on the reset
side and centre the range at the fast corner. An RC ramp was chosen over a
current-starved stage because its delay moves far less over the corners
than a gate delay.

A ramp that has not tripped by the next edge of ck_in is precharged and its
clock edge is lost. At slow, code 0 with 42 % input and code 63 with 58 %
input still give both edges (31.1 and 72.9 % duty), so no code loses an edge
for a 42 to 58 % input.

The dividers are static flops with reset, clocked from cks through a small
tap. ck500 toggles on each rising edge of cks, and ck250 on each rising edge
of ck500. While rst is high, both are held low.

The cell contains 133 transistor instances, of which 56 are in the dividers.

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
code 32 is the smallest, about 0.27 % at tt and slow. Code 32 is within 2 %
of neutral at every corner, and the duty detector's loop is expected to find
the code at each corner.

4. Performance
==============

The figures below were printed by the testbench benches/rx_clk.sp on the
schematic, run as ``signoff sim signoff/biaxo.toml rx_clk --corner tt``
(also ``slow`` and ``fast``). The clock enters through 100 ohm with 40 ps
edges. cks is loaded with 90 fF and cksb with 51 fF. Each slicer clock input
is a capacitor of 36 fF, the charge that one rx_slicer ck pin takes on a
clock edge at tt, and the loads also hold 5 fF of duty detector and 10 fF of
wire on each clock and the 3 fF rx_des clock buffer on cks. The insertion
delay, the edges and the current are taken at code 32 with 50 % input, and
the edges from 20 to 80 % of the supply. The duty at the slicer pins is the
best of three codes around the one that the measured law predicts for each
input duty. The low phase is the shortest of the three corrected runs, taken
at mid-supply. The LSB is the mean step from code 0 to code 63, and the
middle step is the one from code 31 to code 32.

The figures were taken with the estimated wire loads of the cells. The
following table gives the results against the budgets of the architecture,
Section 3. The rows rx_clk_duty_low, rx_clk_duty_high, rx_clk_duty_lsb and
rx_clk_insertion of the sign-off configuration hold them at every corner.
The insertion-delay budget of 0.15 UI either side of typical is held as a
window of +-75 ps about 276.4 ps, the typical value from the tt run of this
table, that is 201.4 to 351.4 ps at every corner.

=============================  =========  =========  =========  =============
Figure                         tt         slow       fast       Budget
=============================  =========  =========  =========  =============
Insertion delay (ps)           276.4      342.6      223.7      201.4 to 351.4
Duty, 42 % input (%)           50.03      50.16      50.04      48 to 52
Duty, 50 % input (%)           49.95      49.92      49.96      48 to 52
Duty, 58 % input (%)           50.10      50.00      50.02      48 to 52
Code for 42 % input            51         47         56
Code for 50 % input            29         26         31
Code for 58 % input            8          6          7
Duty at code 0 (%)             39.04      39.36      39.64      <= 40
Duty at code 63 (%)            62.59      64.89      60.38      >= 60
Mean LSB (%)                   0.374      0.405      0.329      <= 0.5
Step from code 31 to 32 (%)    0.267      0.271      0.234
cks rise, 20-80 % (ps)         45.9       65.1       32.8
cks fall, 80-20 % (ps)         70.9       101.5      52.0
cksb rise, 20-80 % (ps)        43.3       61.4       31.0
cksb fall, 80-20 % (ps)        65.9       95.2       49.0
cks low phase (ps)             567.4      573.4      558.0
cksb low phase (ps)            509.4      492.3      512.2
Supply current (uA)            819.9      765.4      879.8
CPU time of the run (s)        90.4       134.2      118.0
=============================  =========  =========  =========  =============

The insertion delay spreads by 118.8 ps from slow to fast, 66.2 ps above
typical at slow and 52.6 ps below it at fast. Every budget is met at every
corner, with the least room in the insertion delay at slow (8.8 ps) and the
duty at code 63 at fast (0.38 %). At 50 % input the best code at slow is 26,
one below the lane's code of 27. The shortest low phase is that of cksb with
42 % input, where the reset ramp carries most of the units. The CPU times are
user and system seconds of ``signoff sim`` under /usr/bin/time, with other
simulations sharing the machine.

With three rx_slicer instances in place of the capacitors (even and error
on cks, odd on cksb), the duty at slow moved by about 0.1 % and both
rising edges came 6 ps earlier. At slow, with 42 % and with 58 % input at their codes, every
StrongARM output was within 1 mV of vdd when its clock began to rise, so
the capacitors stand for the slicers in the testbench.
