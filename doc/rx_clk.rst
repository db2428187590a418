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

The following table gives the results against the budgets of the
architecture, Section 3.

=============================  =========  =========  =========  =============
Figure                         tt         slow       fast       Budget
=============================  =========  =========  =========  =============
Insertion delay (ps)           271.8      335.9      220.5      spread <= 120
Duty, 42 % input (%)           49.93      50.03      49.97      48 to 52
Duty, 50 % input (%)           49.86      50.20      49.89      48 to 52
Duty, 58 % input (%)           50.01      49.87      49.95      48 to 52
Code for 42 % input            51         47         56
Code for 50 % input            29         27         31
Code for 58 % input            8          6          7
Duty at code 0 (%)             38.95      39.23      39.58      <= 40
Duty at code 63 (%)            62.49      64.76      60.31      >= 60
Mean LSB (%)                   0.374      0.405      0.329      <= 0.5
Step from code 31 to 32 (%)    0.267      0.271      0.235
cks rise, 20-80 % (ps)         40.1       56.8       28.9
cks fall, 80-20 % (ps)         63.9       91.1       46.7
cksb rise, 20-80 % (ps)        36.5       51.6       26.3
cksb fall, 80-20 % (ps)        58.2       83.6       43.1
cks low phase (ps)             570.0      577.2      559.9
cksb low phase (ps)            513.0      497.6      515.1
Supply current (uA)            773.7      721.6      831.3
=============================  =========  =========  =========  =============

The insertion delay spreads by 115 ps from slow to fast. The shortest low
phase is that of cksb with 42 % input, where the reset ramp carries most of
the units. Each corner's run takes about 3 minutes of one CPU.

With three rx_slicer instances in place of the capacitors (even and error
on cks, odd on cksb), the duty at slow moved by about 0.1 % and both
rising edges came 6 ps earlier. At slow, with 42 % and with 58 % input at their codes, every
StrongARM output was within 1 mV of vdd when its clock began to rise, so
the capacitors stand for the slicers in the testbench.
