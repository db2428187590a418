======================
rx_clk  RX clock path
======================

1. Design
=========

rx_clk turns the forwarded 1 GHz clock into the sampler clocks cks and cksb
and divides it by 2 and 4 for the deserialiser. The rising edge of ck_in
starts the set ramp and the falling edge, through one inverter, starts the
reset ramp. Each ramp is a node precharged to vdd and discharged through a
1.3 kohm rppd resistor into MOS gate capacitance, and a nand set-reset latch
trips on each ramp. cks rises when the set ramp trips and cksb rises when
the reset ramp trips, so the spacing from cks rising to cksb rising is the
input's high time plus the difference of the two ramp delays. Both clocks
come from the same latch through equal buffers, so they are complementary.

The duty code moves capacitor units between the ramps. Each ramp has 63
units (about 2 fF each behind a transmission gate) in binary groups. The
reset ramp takes the units whose code bit is 1 and the set ramp those whose
bit is 0, so one code step lengthens the spacing by two units. The set ramp
carries 11 fixed units more, which stand for the input inverter on the reset
side. An RC ramp was chosen over a current-starved stage because its delay
moves far less over the corners than a gate delay.

The dividers are static flops with reset, clocked from cks through a small
tap. ck500 toggles on each rising edge of cks, and ck250 on each rising edge
of ck500. While rst is high, both are held low.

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

The spacing from cks rising to cksb rising, and so the high time of cks,
grows with the code. Code 32 is within 3.5 % of neutral at every corner, and
the duty detector's loop is expected to find the code at each corner. The
step is not uniform because the latch trips later on a long ramp. At slow
the steps above code 32 are about 0.58 % and those below about 0.45 %.

4. Performance
==============

The figures below were printed by the testbench benches/rx_clk.sp on the
schematic, run as ``signoff sim signoff/biaxo.toml rx_clk --corner tt``
(also ``slow`` and ``fast``). The clock enters through 100 ohm with 40 ps
edges, and cks is loaded with 47 fF and cksb with 32 fF (two and one slicer
clock inputs of 15 fF, the duty detector, rx_des and wire). The insertion
delay and the current are taken at code 32 with 50 % input. The duty at the
slicer pins is the best of three codes around the one that the measured law
predicts for each input duty. The LSB is the mean step from code 0 to code
63, and the middle step is the one from code 31 to code 32.

The following table gives the results against the budgets of the
architecture, Section 3.

=============================  =========  =========  =========  =============
Figure                         tt         slow       fast       Budget
=============================  =========  =========  =========  =============
Insertion delay (ps)           249.0      300.3      202.9      spread <= 120
Duty, 42 % input (%)           50.08      49.61      49.94      48 to 52
Duty, 50 % input (%)           50.18      49.92      50.13      48 to 52
Duty, 58 % input (%)           49.93      50.03      50.00      48 to 52
Codes used at 42, 50, 58 %     50 28 6    45 24 3    54 30 6
Duty at code 0 (%)             39.50      39.04      39.90      <= 40
Duty at code 63 (%)            63.13      70.93      60.96      >= 60
Mean LSB (%)                   0.375      0.506      0.334      <= 0.5
Step from code 31 to 32 (%)    0.204      0.235      0.208
Supply current (uA)            622.3      575.2      671.1
=============================  =========  =========  =========  =============

The insertion delay spreads by 97 ps from slow to fast. Each corner's run
takes about 5 minutes of one CPU.

5. Limits not met
=================

The mean LSB at slow is 0.506 %, just over the 0.5 % budget. The code range
at slow reaches 70.9 % at code 63 where 60 % would do, because the latch
trips late on the longest reset ramp when the transistors are slow. A
shorter ramp would bring the slow LSB under the limit but would take the
fast corner's code 0 above 40 %. The latch's trip delay is the part of the
step that follows the transistor corner, and a faster detector is the open
item.
