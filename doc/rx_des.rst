=========================
rx_des  RX deserialiser
=========================

1. Design
=========

rx_des takes the three slicer outputs and presents an 8-bit data word and a
4-bit error word at 250 MHz. Each slicer output changes after its own
sampling edge and then holds for one period, so every bit is taken half a
period after that edge, in the middle of its window. Even and error bits are
taken on cksb, and odd bits on cks. The odd bits are then retimed on cksb,
so every shift chain runs on one clock, the odd chain one place behind the
even chain. Five flops of each chain hold four complete pairs of bits.

The word register loads on the rising edge of ck250. ck250 rises shortly
after cks, half a period away from the shift chains' own edge, so the
register never loads while the chains change. The flops are static
master-slave flops with a reset, built from transistors, and rst clears
every flop. Each clock enters through a buffer of six inverters with about
2 fF of input. Its delay (about 180 ps at slow) places the capture edges
near the middle of the slicer bits, and it follows the corner as the
slicers' own delay does. ck500 is not used inside rx_des.

2. Ports
========

The ports are listed in the following table.

============  =========  ====================================================
Port          Direction  Function
============  =========  ====================================================
de            in         even slicer output, sampled on cks
do            in         odd slicer output, sampled on cksb
e             in         error sampler output, sampled on cks
cks, cksb     in         sampler clocks from rx_clk
ck500         in         not used
ck250         in         word clock from rx_clk
rst           in         clears every flop while high
rd0 to rd7    out        data word, rd0 the earliest bit (even)
re0 to re3    out        error word, re0 taken with rd0, re1 with rd2,
                         re2 with rd4, re3 with rd6
vdd, vss      supply     1.2 V and ground
============  =========  ====================================================

3. Word timing
==============

rd and re change one clock buffer and one flop delay after ck250 rises
(estimated at 0.4 ns at slow, not printed by the testbench) and then hold
for the 4 ns period. The logic must sample them on the
falling edge of ck250, which lies in the middle of that window. The word
boundary is fixed by the phase of ck250 after reset, so the even bit that
lands in rd0 is arbitrary and the lane's compare searches it.

4. Performance
==============

The figures below were printed by the testbench benches/rx_des.sp on the
schematic, run as ``signoff sim signoff/biaxo.toml rx_des --corner tt``
(also ``slow`` and ``fast``). The clocks come from an rx_clk at code 32
driven through 100 ohm with 40 ps edges. Each slicer output comes from a
bench flop on the slicer's own clock with an output delay, so that it changes
after the clock edge as a slicer would. That bench delay, measured from
cks rising with the same circuit, is 308 ps at tt, 432 ps at slow and
226 ps at fast. Five words of PRBS7 data (40 bits) and their 20 error
bits are compared after the best even alignment. Setup is read
at the master's internal node, so the flop's own input delay is inside it,
and hold from the inner clock edge that closes the master. Margins are taken
at the three flops that take slicer bits and at the odd retiming flop.

The following table gives the results against the budget of the
architecture, Section 3.

=========================  =======  =======  =======  ==========
Figure                     tt       slow     fast     Budget
=========================  =======  =======  =======  ==========
Bit errors (of 60 read)    0        0        0        0
Setup margin (ps)          203.2    56.1     289.1    >= 100
Hold margin (ps)           479.9    465.9    492.9    >= 100
Supply current (uA)        480.4    436.9    524.8 
=========================  =======  =======  =======  ==========

At slow the worst setup margin is at the flop that takes the odd bits on
cks. Each corner's run takes about 8 minutes of one CPU.

5. Limits not met
=================

The setup margin at slow is 56 ps against the 100 ps budget. It is set by
the odd capture flop, which has the time from cksb rising to the next cks
rising less the slicer delay. Two conditions of the testbench make that
window shorter than it will be in the lane. The bench slicer changes 432 ps
after its clock at slow, where the slicer is specified at about 250 ps, and
rx_clk runs at code 32, which gives a spacing of 53.4 % at slow instead of
the 50 % that the trained code gives. With the specified slicer delay the
margin would be about 240 ps (an estimate from the measured 182 ps of excess
delay, not run). The bench slicer delay has to be brought to the specified
values, and rx_clk set to each corner's trained code, before the slow
figure stands.
